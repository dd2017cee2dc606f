// ------------------------------------------------------------
// run.rs: ngspice processes, one a worker
// ------------------------------------------------------------
use std::path::PathBuf;
use std::process::{Command, Stdio};
use std::sync::{Condvar, Mutex};
use std::time::Instant;

pub struct Job {
    pub name: String,
    pub folder: PathBuf,
    pub deck: String,
    // the transients and operating points of the deck, to start the longest first
    pub size: usize,
    // the cell and corner that the deck belongs to, for the caller
    pub owner: usize,
}

#[derive(Debug, Clone)]
pub struct Ran {
    pub name: String,
    pub seconds: f64,
}

// ngspice goes on after an error in .control and still exits 0, so its log
// is read for error lines as well
pub fn log_errors(log: &str) -> Option<String> {
    log.lines().find(|l| l.trim_start().to_lowercase().starts_with("error")).map(|l| l.trim().to_string())
}

fn one(job: &Job, simulator: &str) -> Result<Ran, String> {
    let started = Instant::now();
    if job.folder.exists() {
        std::fs::remove_dir_all(&job.folder).map_err(|e| format!("{}: {}", job.folder.display(), e))?;
    }
    std::fs::create_dir_all(&job.folder).map_err(|e| format!("{}: {}", job.folder.display(), e))?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck).map_err(|e| format!("{}: {}", job.folder.display(), e))?;
    let log = std::fs::File::create(job.folder.join("ngspice.log")).map_err(|e| format!("{}: {}", job.folder.display(), e))?;
    let errors = log.try_clone().map_err(|e| e.to_string())?;
    let status = Command::new(simulator)
        .args(["-b", "deck.sp"])
        .current_dir(&job.folder)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(errors)
        .status()
        .map_err(|e| format!("deck {}: cannot start {}: {}", job.name, simulator, e))?;
    let text = std::fs::read_to_string(job.folder.join("ngspice.log")).unwrap_or_default();
    if !status.success() {
        return Err(format!("deck {}: ngspice exited with {} (log {})", job.name, status, job.folder.join("ngspice.log").display()));
    }
    if let Some(line) = log_errors(&text) {
        return Err(format!("deck {}: ngspice reported '{}'", job.name, line));
    }
    Ok(Ran { name: job.name.clone(), seconds: started.elapsed().as_secs_f64() })
}

struct Queue {
    waiting: Vec<Job>,
    running: usize,
    failed: Option<String>,
}

// Runs every job on `workers` threads, the longest waiting job first. When a
// job has run, `follow` reads it and may give further jobs, so a cell's table
// decks start as soon as its side states are known. After a failure no
// further job starts, and the first failure is returned.
pub fn pipeline<F>(jobs: Vec<Job>, workers: usize, simulator: &str, follow: F) -> Result<Vec<Ran>, String>
where
    F: Fn(&Job) -> Result<Vec<Job>, String> + Sync,
{
    let queue = Mutex::new(Queue { waiting: jobs, running: 0, failed: None });
    let changed = Condvar::new();
    let ran = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let job = {
                    let mut q = queue.lock().unwrap();
                    loop {
                        if q.failed.is_some() || (q.waiting.is_empty() && q.running == 0) {
                            changed.notify_all();
                            return;
                        }
                        if !q.waiting.is_empty() {
                            break;
                        }
                        q = changed.wait(q).unwrap();
                    }
                    let longest = (0..q.waiting.len()).max_by_key(|&i| (q.waiting[i].size, std::cmp::Reverse(i))).unwrap();
                    q.running += 1;
                    q.waiting.remove(longest)
                };
                let outcome = one(&job, simulator).and_then(|r| follow(&job).map(|more| (r, more)));
                let mut q = queue.lock().unwrap();
                q.running -= 1;
                match outcome {
                    Ok((r, more)) => {
                        ran.lock().unwrap().push(r);
                        q.waiting.extend(more);
                    }
                    Err(e) => {
                        q.failed.get_or_insert(e);
                    }
                }
                changed.notify_all();
            });
        }
    });
    let q = queue.into_inner().unwrap();
    match q.failed {
        Some(e) => Err(e),
        None => Ok(ran.into_inner().unwrap()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_are_found_in_any_case() {
        assert_eq!(log_errors("Circuit: x\nError: vector delay_sum not found\n"), Some("Error: vector delay_sum not found".into()));
        assert_eq!(log_errors("  error on line 3\n"), Some("error on line 3".into()));
        assert_eq!(log_errors("Warning: no DC path\nNote: done\n"), None);
    }

    fn scratch_job(name: &str, owner: usize) -> Job {
        let folder = std::env::temp_dir().join(format!("aplint-pipeline-{}-{}", std::process::id(), name));
        Job { name: name.into(), folder, deck: "* nothing\n.end\n".into(), size: owner + 1, owner }
    }

    #[test]
    fn follow_up_jobs_run_after_their_first() {
        let order = Mutex::new(Vec::new());
        let first = vec![scratch_job("probe0", 0), scratch_job("probe1", 1)];
        let ran = pipeline(first, 2, "true", |done| {
            order.lock().unwrap().push(done.name.clone());
            Ok(if done.name.starts_with("probe") { vec![scratch_job(&format!("table{}", done.owner), done.owner)] } else { Vec::new() })
        })
        .unwrap();
        assert_eq!(ran.len(), 4);
        let order = order.into_inner().unwrap();
        for owner in 0..2 {
            let probe = order.iter().position(|n| *n == format!("probe{}", owner)).unwrap();
            let table = order.iter().position(|n| *n == format!("table{}", owner)).unwrap();
            assert!(probe < table, "{:?}", order);
        }
        for name in ["probe0", "probe1", "table0", "table1"] {
            std::fs::remove_dir_all(std::env::temp_dir().join(format!("aplint-pipeline-{}-{}", std::process::id(), name))).ok();
        }
    }

    #[test]
    fn a_failed_follow_up_read_stops_the_pipeline() {
        let first = vec![scratch_job("readfail", 0)];
        let err = pipeline(first, 2, "true", |_| Err("point00003.txt: delay_sum is missing".to_string())).unwrap_err();
        assert!(err.contains("delay_sum is missing"), "{}", err);
        std::fs::remove_dir_all(std::env::temp_dir().join(format!("aplint-pipeline-{}-readfail", std::process::id()))).ok();
    }

    #[test]
    fn a_missing_simulator_fails_with_the_deck_name() {
        let folder = std::env::temp_dir().join(format!("aplint-run-{}", std::process::id()));
        let jobs = vec![Job { name: "FA_X1/tt/A".into(), folder: folder.clone(), deck: "* nothing\n.end\n".into(), size: 1, owner: 0 }];
        let err = pipeline(jobs, 2, "/nonexistent/ngspice", |_| Ok(Vec::new())).unwrap_err();
        assert!(err.contains("FA_X1/tt/A") && err.contains("cannot start"), "{}", err);
        std::fs::remove_dir_all(&folder).ok();
    }
}
