#!/usr/bin/env bash
# Runs the README's getting-started block as a new user would, with an empty HOME and no
# Rust set-up of our own, so that only the README's lines can make the build work.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

# arguments
print=false
readme="$root/README.md"
for argument in "$@"; do
    case "$argument" in
        --print) print=true ;;
        -*) echo "readme: unknown option $argument; usage: tests/readme.sh [--print] [README]" >&2; exit 2 ;;
        *) readme="$argument" ;;
    esac
done
[ -f "$readme" ] || { echo "readme: no file $readme" >&2; exit 1; }

# the indented block right after the heading
heading="## Getting started"
grep -qx "$heading" "$readme" || { echo "readme: $readme has no heading \"$heading\"" >&2; exit 1; }
block="$(awk -v heading="$heading" '
    /^#/ { if (inside) exit; inside = ($0 == heading); next }
    !inside { next }
    /^[ \t]*$/ { if (started) print ""; next }
    /^(    |\t)/ { started = 1; sub(/^(    |\t)/, ""); print; next }
    { exit }
' "$readme")"
commands="$(grep -v '^$' <<<"$block" || true)"
if [ -z "$commands" ]; then
    echo "readme: \"$heading\" in $readme does not begin with an indented command block" >&2
    exit 1
fi

# every line a whole command, without a description beside it
while IFS= read -r line; do
    reason=""
    case "$line" in
        [[:space:]]*) reason="it continues the line above" ;;
        *"  "*) reason="it holds a description column" ;;
        *\\) reason="it continues on the next line" ;;
    esac
    if [ -z "$reason" ] && ! [[ "$line" =~ ^[A-Za-z_][A-Za-z0-9_./-]*([[:space:]=]|$) ]]; then
        reason="it does not start with a command"
    fi
    if [ -z "$reason" ] && ! bash -n <<<"$line" 2>/dev/null; then
        reason="bash cannot parse it"
    fi
    if [ -n "$reason" ]; then
        echo "readme: the getting-started block of $readme holds \"$line\", which is not a command: $reason" >&2
        exit 1
    fi
done <<<"$commands"

if $print; then
    printf '%s\n' "$commands"
    exit 0
fi

# an empty HOME, and no Rust set-up left over from the caller
home="$(mktemp -d)"
trap 'rm -rf "$home"' EXIT
cargo_folders=("${CARGO_HOME:-/root/.cargo}/bin" /root/.cargo/bin)
[ -n "${HOME:-}" ] && cargo_folders+=("$HOME/.cargo/bin")
IFS=: read -ra entries <<<"$PATH"
kept=()
for entry in "${entries[@]}"; do
    for folder in "${cargo_folders[@]}"; do
        [ "${entry%/}" = "$folder" ] && continue 2
    done
    kept+=("$entry")
done
path="$(IFS=:; echo "${kept[*]}")"

echo "readme: running the getting-started block of $readme with HOME=$home"
cd "$root"
env -u RUSTUP_HOME -u CARGO_HOME HOME="$home" PATH="$path" bash -euo pipefail -c "$commands"
