// The import check on our own source folder and on small trees made to fail it.

use aleff::imports::{self, Graph};
use std::path::{Path, PathBuf};

fn manifest() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("imports").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        let target = to.join(path.file_name().unwrap());
        if path.is_dir() {
            copy_tree(&path, &target);
        } else {
            std::fs::copy(&path, &target).unwrap();
        }
    }
}

fn ring() -> PathBuf {
    manifest().join("tests/cases/imports/ring")
}

#[test]
fn our_modules_form_no_cycle() {
    imports::check(&manifest().join("src")).unwrap();
}

#[test]
fn import_back_into_the_pool_fails_naming_both() {
    let src = scratch("back_into_pool").join("src");
    copy_tree(&manifest().join("src"), &src);
    assert!(Graph::read(&src).unwrap().imports("pool").contains(&"record"));

    // appended past the test module, so it counts for record itself
    let record = src.join("record.rs");
    let text = std::fs::read_to_string(&record).unwrap();
    std::fs::write(&record, format!("{text}\nuse crate::pool;\n")).unwrap();
    let cycles = Graph::read(&src).unwrap().cycles();
    assert!(cycles.contains(&vec!["pool".to_string(), "record".to_string()]), "{cycles:?}");
    let message = format!("{:#}", imports::check(&src).unwrap_err());
    assert!(message.lines().any(|line| line == "  pool -> record -> pool"), "{message}");
}

#[test]
fn cycle_through_a_third_module_fails() {
    let graph = Graph::read(&ring()).unwrap();
    assert_eq!(graph.cycles(), [["a", "b", "c"]]);

    // the test module of b imports a without closing a second cycle
    assert_eq!(graph.imports("b"), ["c"]);
    assert_eq!(graph.imports("b::tests"), ["a"]);
    assert_eq!(graph.imports("c"), ["a"]);
    let message = format!("{:#}", imports::check(&ring()).unwrap_err());
    assert_eq!(message, format!("1 import cycle among the modules of {}:\n  a -> b -> c -> a", ring().display()));
}

#[test]
fn missing_folder_fails() {
    let missing = scratch("missing").join("src");
    let message = format!("{:#}", imports::check(&missing).unwrap_err());
    assert!(message.contains("cannot read source folder") && message.contains(&missing.display().to_string()), "{message}");
}

#[test]
fn file_that_is_not_utf8_fails() {
    let src = scratch("not_utf8").join("src");
    copy_tree(&ring(), &src);
    std::fs::write(src.join("d.rs"), b"pub fn d() {}\n// \xff\xfe\n").unwrap();
    let message = format!("{:#}", imports::check(&src).unwrap_err());
    assert!(message.contains("d.rs is not UTF-8"), "{message}");
}
