// ------------------------------------------------------------
// testutil.rs: temporary files for unit tests
// ------------------------------------------------------------
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

pub struct TempPath(pub PathBuf);

impl Drop for TempPath {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.0);
    }
}

pub fn temp_file(tag: &str, text: &str) -> TempPath {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let n = COUNT.fetch_add(1, Ordering::SeqCst);
    let path = std::env::temp_dir().join(format!("aplint-{}-{}-{}", tag, std::process::id(), n));
    std::fs::write(&path, text).unwrap();
    TempPath(path)
}
