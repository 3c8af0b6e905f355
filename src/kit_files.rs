// ---------------------------------------------------------------------------
// kit_files.rs
// Finding the process kit's files under $PDK_ROOT
// ---------------------------------------------------------------------------

use std::ffi::OsString;
use std::fmt;
use std::path::{Path, PathBuf};

// ---- Kits served -----------------------------------------------------------

pub struct Kit {
    /// Name a spec file gives, as `kit` of its [cell] table.
    pub name:    &'static str,
    /// Folder under $PDK_ROOT used when PDK is unset.
    pub variant: &'static str,
}

pub const SKY130: &str = "sky130";

pub const KITS: &[Kit] = &[Kit { name: SKY130, variant: "sky130A" }];

pub fn served(name: &str) -> Result<&'static Kit, KitError> {
    KITS.iter()
        .find(|kit| kit.name == name)
        .ok_or_else(|| KitError::Unknown(name.to_string()))
}

fn served_names() -> String {
    KITS.iter().map(|kit| kit.name).collect::<Vec<_>>().join(", ")
}

// ---- Errors ----------------------------------------------------------------

#[derive(Debug)]
pub enum KitError {
    Unknown(String),
    /// PDK_ROOT unset, with the folder it would have led to.
    NoRoot(String),
    MissingFolder(PathBuf),
    MissingFile(PathBuf),
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            KitError::Unknown(name) => {
                write!(f, "kit '{name}' is not served; this bench serves {}", served_names())
            }
            KitError::NoRoot(folder) => {
                write!(f, "$PDK_ROOT is not set; the kit is looked for in $PDK_ROOT/{folder}")
            }
            KitError::MissingFolder(path) => {
                write!(f, "kit folder {} does not exist", path.display())
            }
            KitError::MissingFile(path) => write!(f, "kit file {} does not exist", path.display()),
        }
    }
}

impl std::error::Error for KitError {}

// ---- Kit location ----------------------------------------------------------

fn given(value: Option<OsString>) -> Option<OsString> {
    value.filter(|value| !value.is_empty())
}

/// The kit's folder from the values of PDK_ROOT and PDK. An empty value
/// counts as unset, and PDK falls back to the kit's own variant.
pub fn kit_folder(
    name: &str,
    pdk_root: Option<OsString>,
    pdk: Option<OsString>,
) -> Result<PathBuf, KitError> {
    let kit = served(name)?;
    let variant = given(pdk).unwrap_or_else(|| OsString::from(kit.variant));
    let root = given(pdk_root)
        .ok_or_else(|| KitError::NoRoot(variant.to_string_lossy().into_owned()))?;
    let folder = PathBuf::from(root).join(variant);
    if !folder.is_dir() {
        return Err(KitError::MissingFolder(folder));
    }
    Ok(folder)
}

/// A file of the kit, named relative to the kit's folder.
pub fn kit_file(
    name: &str,
    file: &Path,
    pdk_root: Option<OsString>,
    pdk: Option<OsString>,
) -> Result<PathBuf, KitError> {
    let path = kit_folder(name, pdk_root, pdk)?.join(file);
    if !path.is_file() {
        return Err(KitError::MissingFile(path));
    }
    Ok(path)
}

/// `kit_file` with PDK_ROOT and PDK read from the process environment.
pub fn environment_kit_file(name: &str, file: &Path) -> Result<PathBuf, KitError> {
    kit_file(name, file, std::env::var_os("PDK_ROOT"), std::env::var_os("PDK"))
}

// ---- Tests -----------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    const LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";

    /// A made-up $PDK_ROOT holding the given kit folders, each with the
    /// model library. It is removed when dropped.
    struct FakeRoot(PathBuf);

    impl FakeRoot {
        fn new(name: &str, variants: &[&str]) -> FakeRoot {
            let root = std::env::temp_dir()
                .join(format!("runway-ibis-kit-{}-{name}", std::process::id()));
            if root.exists() {
                fs::remove_dir_all(&root).expect("clearing fake root");
            }
            fs::create_dir_all(&root).expect("fake root");
            for variant in variants {
                let library = root.join(variant).join(LIBRARY);
                fs::create_dir_all(library.parent().expect("library folder")).expect("kit folders");
                fs::write(&library, "* library\n").expect("library file");
            }
            FakeRoot(root)
        }
    }

    impl Drop for FakeRoot {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    fn os(value: impl Into<OsString>) -> Option<OsString> {
        Some(value.into())
    }

    #[test]
    fn unset_pdk_means_the_default_variant() {
        let fake = FakeRoot::new("default", &["sky130A"]);
        let root = fake.0.clone();
        let folder = kit_folder("sky130", os(root.clone()), None).expect("default variant");
        assert_eq!(folder, root.join("sky130A"));
        let empty = kit_folder("sky130", os(root.clone()), os("")).expect("empty PDK");
        assert_eq!(empty, root.join("sky130A"));
    }

    #[test]
    fn set_pdk_is_used_as_given() {
        let fake = FakeRoot::new("given", &["sky130A", "sky130_copy"]);
        let root = fake.0.clone();
        let folder = kit_folder("sky130", os(root.clone()), os("sky130_copy")).expect("given variant");
        assert_eq!(folder, root.join("sky130_copy"));
    }

    #[test]
    fn unknown_kit_names_the_kits_served() {
        let fake = FakeRoot::new("unknown", &["sky130A"]);
        let root = fake.0.clone();
        let error = kit_folder("nokit", os(root), None).unwrap_err();
        assert!(matches!(error, KitError::Unknown(_)));
        let message = error.to_string();
        assert!(message.contains("'nokit'") && message.contains("serves sky130"), "{message}");
    }

    #[test]
    fn unset_pdk_root_names_the_folder_looked_for() {
        for root in [None, os("")] {
            let message = kit_folder("sky130", root, None).unwrap_err().to_string();
            assert_eq!(
                message,
                "$PDK_ROOT is not set; the kit is looked for in $PDK_ROOT/sky130A"
            );
        }
        let message = kit_folder("sky130", None, os("sky130_copy")).unwrap_err().to_string();
        assert!(message.ends_with("$PDK_ROOT/sky130_copy"), "{message}");
    }

    #[test]
    fn missing_folder_names_its_full_path() {
        let fake = FakeRoot::new("no_folder", &[]);
        let root = fake.0.clone();
        let error = kit_folder("sky130", os(root.clone()), None).unwrap_err();
        assert!(matches!(error, KitError::MissingFolder(_)));
        let expected = root.join("sky130A").display().to_string();
        assert!(error.to_string().contains(&expected), "{error}");
    }

    #[test]
    fn kit_file_found_or_named_in_full() {
        let fake = FakeRoot::new("file", &["sky130A"]);
        let root = fake.0.clone();
        let found = kit_file("sky130", Path::new(LIBRARY), os(root.clone()), None).expect("library");
        assert_eq!(found, root.join("sky130A").join(LIBRARY));

        let absent = Path::new("libs.ref/absent/absent.spice");
        let error = kit_file("sky130", absent, os(root.clone()), None).unwrap_err();
        assert!(matches!(error, KitError::MissingFile(_)));
        let expected = root.join("sky130A").join(absent).display().to_string();
        assert!(error.to_string().contains(&expected), "{error}");
    }
}
