//! Staged output folders

use std::path::{Path, PathBuf};

/// Output folders of one step, written aside and swapped in together
///
/// A step writes every file under a fresh folder next to the build folder's
/// outputs. Only when the step has succeeded does `commit` move the old
/// folders aside and rename the new ones into place, so a step that fails
/// leaves the previous outputs as they were.
pub struct Stage {
    build: PathBuf,
    fresh: PathBuf,
    folders: Vec<String>,
}

impl Stage {
    /// Start a step named `name` inside `build`
    pub fn new(build: &Path, name: &str) -> Result<Stage, String> {
        let fresh = build.join(format!(".stage-{name}"));
        remove(&fresh)?;
        std::fs::create_dir_all(&fresh).map_err(|e| format!("cannot create {}: {e}", fresh.display()))?;
        Ok(Stage { build: build.to_path_buf(), fresh, folders: Vec::new() })
    }

    /// The staged copy of `folder`, created on first use
    pub fn folder(&mut self, folder: &str) -> Result<PathBuf, String> {
        let path = self.fresh.join(folder);
        if !self.folders.iter().any(|f| f == folder) {
            std::fs::create_dir_all(&path).map_err(|e| format!("cannot create {}: {e}", path.display()))?;
            self.folders.push(folder.to_string());
        }
        Ok(path)
    }

    /// Write one file of `folder` and return the path it will have once committed
    pub fn write(&mut self, folder: &str, file: &str, bytes: &[u8]) -> Result<PathBuf, String> {
        let path = self.folder(folder)?.join(file);
        std::fs::write(&path, bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        Ok(self.build.join(folder).join(file))
    }

    /// Swap every staged folder into place, or restore the old ones
    pub fn commit(self) -> Result<(), String> {
        let old = self.fresh.with_extension("old");
        remove(&old)?;
        std::fs::create_dir_all(&old).map_err(|e| format!("cannot create {}: {e}", old.display()))?;

        // Move the old outputs aside
        let mut moved: Vec<&str> = Vec::new();
        for folder in &self.folders {
            let target = self.build.join(folder);
            if target.symlink_metadata().is_ok() {
                if let Err(e) = std::fs::rename(&target, old.join(folder)) {
                    let restored = self.restore(&old, &moved, &[]);
                    return Err(format!("cannot move {} aside: {e}{restored}", target.display()));
                }
                moved.push(folder);
            }
        }

        // Rename the new outputs into place
        let mut placed: Vec<&str> = Vec::new();
        for folder in &self.folders {
            let target = self.build.join(folder);
            if let Err(e) = std::fs::rename(self.fresh.join(folder), &target) {
                let restored = self.restore(&old, &moved, &placed);
                return Err(format!("cannot place {}: {e}{restored}", target.display()));
            }
            placed.push(folder);
        }

        // Drop the old outputs and the stage
        remove(&old)?;
        remove(&self.fresh)
    }

    /// Undo a commit that failed half-way, and say what could not be undone
    fn restore(&self, old: &Path, moved: &[&str], placed: &[&str]) -> String {
        let mut problems = Vec::new();
        for folder in placed {
            if let Err(e) = remove(&self.build.join(folder)) {
                problems.push(e);
            }
        }
        for folder in moved {
            if let Err(e) = std::fs::rename(old.join(folder), self.build.join(folder)) {
                problems.push(format!("cannot restore {}: {e}", self.build.join(folder).display()));
            }
        }
        if problems.is_empty() {
            "; the previous outputs are restored".to_string()
        } else {
            format!("; {}", problems.join("; "))
        }
    }
}

/// Remove a file or folder tree if it exists
fn remove(path: &Path) -> Result<(), String> {
    let result = match path.symlink_metadata() {
        Err(_) => return Ok(()),
        Ok(meta) if meta.is_dir() => std::fs::remove_dir_all(path),
        Ok(_) => std::fs::remove_file(path),
    };
    result.map_err(|e| format!("cannot remove {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("puktrip-stage-{name}-{}", std::process::id()));
        remove(&folder).unwrap();
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn read(path: PathBuf) -> String {
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn commit_replaces_whole_folders() {
        let build = scratch("commit");
        std::fs::create_dir_all(build.join("cells")).unwrap();
        std::fs::write(build.join("cells/stale.spice"), "stale").unwrap();
        std::fs::write(build.join("cells/a.spice"), "old").unwrap();

        let mut stage = Stage::new(&build, "views").unwrap();
        let path = stage.write("cells", "a.spice", b"new").unwrap();
        stage.write("lef", "a.lef", b"lef").unwrap();
        assert_eq!(read(build.join("cells/a.spice")), "old", "written before the commit");
        stage.commit().unwrap();

        assert_eq!(path, build.join("cells/a.spice"));
        assert_eq!(read(build.join("cells/a.spice")), "new");
        assert_eq!(read(build.join("lef/a.lef")), "lef");
        assert!(!build.join("cells/stale.spice").exists());
        assert!(!build.join(".stage-views").exists() && !build.join(".stage-views.old").exists());
        remove(&build).unwrap();
    }

    #[test]
    fn failed_commit_restores_the_old_folders() {
        let build = scratch("restore");
        for folder in ["cells", "lef"] {
            std::fs::create_dir_all(build.join(folder)).unwrap();
            std::fs::write(build.join(folder).join("a"), "old").unwrap();
        }

        // Lose the second staged folder so that placing it fails
        let mut stage = Stage::new(&build, "views").unwrap();
        stage.write("cells", "a", b"new").unwrap();
        stage.write("lef", "a", b"new").unwrap();
        remove(&build.join(".stage-views/lef")).unwrap();
        let error = stage.commit().unwrap_err();

        assert!(error.contains("cannot place") && error.contains("restored"), "{error}");
        assert_eq!(read(build.join("cells/a")), "old");
        assert_eq!(read(build.join("lef/a")), "old");
        remove(&build).unwrap();
    }

    #[test]
    fn dropped_stage_leaves_the_outputs() {
        let build = scratch("dropped");
        std::fs::create_dir_all(build.join("measure")).unwrap();
        std::fs::write(build.join("measure/run.log"), "old").unwrap();
        {
            let mut stage = Stage::new(&build, "size").unwrap();
            stage.write("measure", "run.log", b"new").unwrap();
        }
        assert_eq!(read(build.join("measure/run.log")), "old");
        remove(&build).unwrap();
    }

    #[test]
    fn a_file_in_place_of_a_folder_is_replaced() {
        let build = scratch("blocked");
        std::fs::write(build.join("lef"), "a file").unwrap();
        let mut stage = Stage::new(&build, "views").unwrap();
        stage.write("lef", "a.lef", b"lef").unwrap();
        stage.commit().unwrap();
        assert_eq!(read(build.join("lef/a.lef")), "lef");
        remove(&build).unwrap();
    }
}
