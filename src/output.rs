//! Output files written whole or not at all.
//!
//! Each output goes first to a hidden file beside its target, named with a leading dot and the
//! process id, and is renamed over the target only when the whole write has succeeded. A failed
//! write removes that file, so an earlier target stays as it was and make sees no new output.

use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

/// Writes text to a path
pub fn write(path: &Path, text: &str) -> Result<()> {
    write_with(path, |temporary| Ok(std::fs::write(temporary, text)?))
}

/// Writes a path through `fill`, which writes the file it is given and nothing else
pub fn write_with(path: &Path, fill: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    let temporary = temporary_path(path)?;
    if let Some(folder) = path.parent() {
        create_folder(folder)?;
    }
    let written = fill(&temporary).and_then(|()| Ok(std::fs::rename(&temporary, path)?));
    if let Err(error) = written {
        // the temporary file may not exist if fill failed before creating it
        let _ = std::fs::remove_file(&temporary);
        return Err(error.context(format!("cannot write {}", path.display())));
    }
    Ok(())
}

/// Hidden name beside the target that keeps its extension
fn temporary_path(path: &Path) -> Result<PathBuf> {
    let name = path.file_name().with_context(|| format!("{} names no file", path.display()))?;
    let mut hidden = std::ffi::OsString::from(format!(".{}.", std::process::id()));
    hidden.push(name);
    Ok(path.with_file_name(hidden))
}

/// Creates a folder and its parents, naming any file in the way
pub fn create_folder(folder: &Path) -> Result<()> {
    let Err(error) = std::fs::create_dir_all(folder) else { return Ok(()) };
    // the system reports only "File exists" or "Not a directory" here
    match folder.ancestors().find(|a| a.exists() && !a.is_dir()) {
        Some(file) if file == folder => bail!("cannot create the folder {}: a file of that name is in the way", folder.display()),
        Some(file) => bail!("cannot create the folder {}: the file {} is in the way", folder.display(), file.display()),
        None => Err(error).with_context(|| format!("cannot create the folder {}", folder.display())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;
    use std::io::Write;

    fn names(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> =
            std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
        names.sort();
        names
    }

    fn fails_part_way(temporary: &Path) -> Result<()> {
        let mut file = std::fs::File::create(temporary)?;
        file.write_all(b"first half")?;
        Err(anyhow!("no space left for the second half"))
    }

    #[test]
    fn whole_write_leaves_only_the_target() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("views/cell.lef");
        write(&path, "MACRO cell\n").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "MACRO cell\n");
        assert_eq!(names(&folder.path().join("views")), ["cell.lef"]);
    }

    #[test]
    fn failed_write_leaves_no_file() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("cell.gds");
        let error = write_with(&path, fails_part_way).unwrap_err();
        assert_eq!(format!("{error:#}"), format!("cannot write {}: no space left for the second half", path.display()));
        assert!(names(folder.path()).is_empty(), "{:?}", names(folder.path()));
    }

    #[test]
    fn failed_write_keeps_the_earlier_target() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("cell.gds");
        std::fs::write(&path, "earlier").unwrap();
        assert!(write_with(&path, fails_part_way).is_err());
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "earlier");
        assert_eq!(names(folder.path()), ["cell.gds"]);
    }

    #[test]
    fn temporary_name_is_hidden_and_keeps_the_extension() {
        let temporary = temporary_path(Path::new("build/angle/i3_vs_angle.svg")).unwrap();
        assert_eq!(temporary, Path::new(&format!("build/angle/.{}.i3_vs_angle.svg", std::process::id())));
        assert!(temporary_path(Path::new("build/..")).is_err());
    }

    #[test]
    fn file_in_the_way_of_the_folder_is_named() {
        let folder = tempfile::tempdir().unwrap();
        let file = folder.path().join("afile");
        std::fs::write(&file, "").unwrap();
        for (path, expected) in [
            (file.join("cell.lef"), format!("cannot create the folder {}: a file of that name is in the way", file.display())),
            (
                file.join("lef/cell.lef"),
                format!("cannot create the folder {}: the file {} is in the way", file.join("lef").display(), file.display()),
            ),
        ] {
            let message = format!("{:#}", write(&path, "text").unwrap_err());
            assert_eq!(message, expected);
        }
        assert_eq!(names(folder.path()), ["afile"]);
    }
}
