// ------------------------------------------------------------
// error.rs: input errors, which end a run with status 2
// ------------------------------------------------------------
use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct InputError {
    pub file: String,
    pub message: String,
}

impl InputError {
    pub fn new(file: impl AsRef<Path>, message: impl Into<String>) -> InputError {
        InputError { file: file.as_ref().display().to_string(), message: message.into() }
    }

    pub fn at_line(file: impl AsRef<Path>, line: usize, message: impl Into<String>) -> InputError {
        InputError::new(file, format!("line {}: {}", line, message.into()))
    }

    // a fault of the command line, which names no file
    pub fn usage(message: impl Into<String>) -> InputError {
        InputError { file: String::new(), message: message.into() }
    }
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.file.is_empty() {
            write!(f, "{}", self.message)
        } else {
            write!(f, "{}: {}", self.file, self.message)
        }
    }
}

pub type Input<T> = Result<T, InputError>;

// reads a whole text file; an empty file is as bad as a missing one
pub fn read_text(path: &Path) -> Input<String> {
    let bytes = std::fs::read(path).map_err(|e| InputError::new(path, format!("cannot read: {}", e)))?;
    if bytes.iter().all(|b| b.is_ascii_whitespace()) {
        return Err(InputError::new(path, "the file is empty"));
    }
    String::from_utf8(bytes).map_err(|_| InputError::new(path, "the file is not text"))
}

// runs a reader from a crate that may panic on damaged input, and turns the
// panic into an input error instead of a crash
pub fn guarded<T>(path: &Path, read: impl FnOnce() -> Result<T, String> + std::panic::UnwindSafe) -> Input<T> {
    let hook = std::panic::take_hook();
    std::panic::set_hook(Box::new(|_| {}));
    let outcome = std::panic::catch_unwind(read);
    std::panic::set_hook(hook);
    match outcome {
        Ok(Ok(value)) => Ok(value),
        Ok(Err(message)) => Err(InputError::new(path, message)),
        Err(_) => Err(InputError::new(path, "the reader stopped on damaged data")),
    }
}
