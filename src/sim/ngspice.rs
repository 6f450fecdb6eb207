//! Readers for what ngspice writes: `wrdata` columns and `name = value` lines. Both reject any
//! line they cannot parse, a missing file and a file with no data, and name the file and line.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

/// Columns of one `wrdata` file: the shared scale and one trace for each x/y pair
#[derive(Debug, Clone, PartialEq)]
pub struct Wrdata {
    pub scale: Vec<f64>,
    pub traces: Vec<Vec<f64>>,
}

impl Wrdata {
    /// Sum of all traces, sample by sample
    pub fn sum_of_traces(&self) -> Vec<f64> {
        (0..self.scale.len())
            .map(|row| self.traces.iter().map(|trace| trace[row]).sum())
            .collect()
    }
}

/// Reads a `wrdata` file
pub fn read_wrdata(path: &Path) -> Result<Wrdata> {
    let text = read_text(path)?;
    parse_wrdata(&text).with_context(|| format!("wrdata file {}", path.display()))
}

/// Parses `wrdata` text: x/y pairs on every line, the same number on each, the same x in each pair
pub fn parse_wrdata(text: &str) -> Result<Wrdata> {
    let mut data: Option<Wrdata> = None;
    let mut blank_line: Option<usize> = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if line.trim().is_empty() {
            blank_line.get_or_insert(number);
            continue;
        }
        // wrdata leaves a blank line between plots, and one window is one plot
        if let Some(blank) = blank_line {
            bail!("line {number}: data after the blank line {blank}, so more than one plot");
        }
        let values = parse_numbers(line).with_context(|| format!("line {number}: {line:?}"))?;
        match data.as_mut() {
            None => {
                data = Some(first_row(&values).with_context(|| format!("line {number}: {line:?}"))?)
            }
            Some(data) => {
                add_row(data, &values).with_context(|| format!("line {number}: {line:?}"))?
            }
        }
    }
    data.context("holds no data")
}

fn parse_numbers(line: &str) -> Result<Vec<f64>> {
    line.split_whitespace().map(parse_number).collect()
}

fn parse_number(token: &str) -> Result<f64> {
    let value: f64 = token
        .parse()
        .with_context(|| format!("{token:?} is not a number"))?;
    ensure!(value.is_finite(), "{token:?} is not a finite number");
    Ok(value)
}

fn first_row(values: &[f64]) -> Result<Wrdata> {
    ensure!(
        !values.is_empty() && values.len().is_multiple_of(2),
        "{} columns, not x/y pairs",
        values.len()
    );
    let mut data = Wrdata {
        scale: Vec::new(),
        traces: vec![Vec::new(); values.len() / 2],
    };
    add_row(&mut data, values)?;
    Ok(data)
}

fn add_row(data: &mut Wrdata, values: &[f64]) -> Result<()> {
    ensure!(
        values.len() == 2 * data.traces.len(),
        "{} columns where the first line has {}",
        values.len(),
        2 * data.traces.len()
    );
    let scale = values[0];
    for (pair, trace) in values.chunks(2).zip(data.traces.iter_mut()) {
        ensure!(
            pair[0] == scale,
            "x columns differ ({:e} and {:e}), so the traces are not on one scale",
            scale,
            pair[0]
        );
        trace.push(pair[1]);
    }
    data.scale.push(scale);
    Ok(())
}

/// Figures read from `name = value` lines
#[derive(Debug, Clone, PartialEq)]
pub struct Values {
    entries: BTreeMap<String, f64>,
}

impl Values {
    /// Value of one name, or an error naming it
    pub fn get(&self, name: &str) -> Result<f64> {
        self.entries
            .get(name)
            .copied()
            .with_context(|| format!("no line gives {name}"))
    }

    pub fn names(&self) -> impl Iterator<Item = &str> {
        self.entries.keys().map(String::as_str)
    }
}

/// Reads a file of `name = value` lines
pub fn read_values(path: &Path) -> Result<Values> {
    let text = read_text(path)?;
    parse_values(&text).with_context(|| format!("name = value file {}", path.display()))
}

/// Parses `name = value` lines, as ngspice's print and echo write them; blank lines are skipped
pub fn parse_values(text: &str) -> Result<Values> {
    let mut entries = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let number = index + 1;
        let (name, value) =
            parse_value_line(line).with_context(|| format!("line {number}: {line:?}"))?;
        ensure!(
            !entries.contains_key(&name),
            "line {number}: {name} is given a second time"
        );
        entries.insert(name, value);
    }
    ensure!(!entries.is_empty(), "holds no name = value lines");
    Ok(Values { entries })
}

fn parse_value_line(line: &str) -> Result<(String, f64)> {
    let (name, value) = line.split_once('=').context("no '=' in the line")?;
    let name = name.trim();
    ensure!(
        !name.is_empty() && !name.contains(char::is_whitespace),
        "{name:?} is not a name"
    );
    let value = parse_number(value.trim())?;
    Ok((name.to_string(), value))
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Tolerances of the tool's own DC and AC decks and of the picker's grid, as tight as the
/// harmonic bench's
pub const OPTIONS: &str = ".options reltol=1e-5 abstol=1e-12 vntol=1e-6\n";

/// Runs one deck in batch mode in a folder of its own, with one thread and the kit's
/// .spiceinit, and fails on a non-zero exit or on any error that ngspice prints.
pub fn run_deck(dir: &Path, deck: &str) -> Result<String> {
    crate::output::create_folder(dir)?;
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let spiceinit = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    std::fs::copy(&spiceinit, dir.join(".spiceinit"))
        .with_context(|| format!("cannot copy the kit's {}", spiceinit.display()))?;
    std::fs::write(dir.join("deck.sp"), deck).with_context(|| format!("cannot write the deck in {}", dir.display()))?;
    let output = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot start ngspice; it must be on PATH")?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join("run.log"), &log).with_context(|| format!("cannot write the log in {}", dir.display()))?;
    let failure = log.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.contains("error") || lower.contains("timestep too small") || lower.contains("no convergence")
    });
    if let Some(line) = failure {
        bail!("ngspice failed in {}: {}", dir.display(), line.trim());
    }
    ensure!(output.status.success(), "ngspice exited with {} in {}", output.status, dir.display());
    Ok(log)
}
