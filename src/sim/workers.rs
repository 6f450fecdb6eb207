//! Runs independent jobs side by side, as many at once as the machine has cores.

use anyhow::{Context, Result};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// The result of `work` on each job, in the jobs' order; each job's error names its label
pub fn map<J: Sync, T: Send>(jobs: &[J], label: impl Fn(&J) -> String + Sync, work: impl Fn(&J) -> Result<T> + Sync) -> Result<Vec<T>> {
    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1).min(jobs.len().max(1));
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<T>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = work(job);
                *slots[index].lock().unwrap_or_else(|e| e.into_inner()) = Some(result);
            });
        }
    });
    slots
        .into_iter()
        .zip(jobs)
        .map(|(slot, job)| {
            slot.into_inner()
                .unwrap_or_else(|e| e.into_inner())
                .with_context(|| format!("no result from {}", label(job)))?
                .with_context(|| label(job))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_keep_the_jobs_order_and_errors_name_the_job() {
        let jobs: Vec<u32> = (0..20).collect();
        let squares = map(&jobs, |j| format!("job {j}"), |j| Ok(j * j)).unwrap();
        assert_eq!(squares[7], 49);
        assert_eq!(squares.len(), 20);
        let failed = map(&jobs, |j| format!("job {j}"), |j| if *j == 13 { anyhow::bail!("unlucky") } else { Ok(*j) });
        let message = format!("{:#}", failed.unwrap_err());
        assert!(message.contains("job 13") && message.contains("unlucky"), "{message}");
    }
}
