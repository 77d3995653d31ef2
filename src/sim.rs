// ---------------------------------------------------------------------------
// sim.rs   ngspice worker pool and result cache
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsStr;
use std::fs::{self, File};
use std::io::{BufRead, BufReader, IsTerminal, LineWriter, Read, Write};
use std::os::unix::ffi::OsStrExt;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{mpsc, Mutex};
use std::time::{Duration, Instant};

use anyhow::{anyhow, bail, ensure, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use sha2::{Digest, Sha256};

/// One ngspice batch run: a complete deck and the names it must print.
#[derive(Clone, Debug)]
pub struct Job {
    /// Short label for progress and error messages (cell, arc, table).
    pub label: String,
    pub deck: String,
    /// Every name that the deck must print as `value: name = number`.
    pub expect: Vec<String>,
    /// Full-cell deck of a reduced deck, which the twins run.
    pub twin: Option<String>,
}

impl Job {
    pub fn new(label: &str, deck: String, expect: Vec<String>) -> Job {
        Job {
            label: label.to_string(),
            deck,
            expect,
            twin: None,
        }
    }

    /// The full-cell twin of a reduced job.
    pub fn twin(&self) -> Option<Job> {
        self.twin.as_ref().map(|deck| Job {
            label: format!("{} full", self.label),
            deck: deck.clone(),
            expect: self.expect.clone(),
            twin: None,
        })
    }
}

/// Parsed `value: name = number` lines of one successful run.
pub type Values = BTreeMap<String, f64>;

/// Name under which a cache entry keeps the seconds of the ngspice run
/// that made it; no deck can print a name with a dot.
const SECONDS: &str = "sunode.seconds";

/// Counts over the life of a pool.
#[derive(Debug, Default)]
pub struct Stats {
    pub hits: AtomicUsize,
    pub misses: AtomicUsize,
    pub failures: AtomicUsize,
    /// Cache entries found cut short or unreadable, then run again.
    pub truncated: AtomicUsize,
    /// ngspice processes started.
    pub runs: AtomicUsize,
    /// Wall time of the ngspice processes, in ms; each runs on one thread.
    pub busy_ms: AtomicUsize,
}

impl Stats {
    fn count(counter: &AtomicUsize) {
        counter.fetch_add(1, Ordering::Relaxed);
    }

    fn read(counter: &AtomicUsize) -> usize {
        counter.load(Ordering::Relaxed)
    }
}

pub struct Pool {
    program: PathBuf,
    workers: Vec<PathBuf>,
    cache: PathBuf,
    failed: PathBuf,
    stamp: String,
    pub stats: Stats,
}

/// Starts of a busy ngspice before the pool gives up.
const BUSY_TRIES: usize = 50;
const SPICEINIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";
const DECK: &str = "deck.sp";
const LOG: &str = "ngspice.log";
const TAIL_LINES: usize = 20;
const PROBLEMS_SHOWN: usize = 6;

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------

impl Pool {
    /// Pool of `jobs` workers under `root` for decks that read `.lib MODELS SECTION`.
    pub fn new(root: &Path, jobs: usize, models: &Path, section: &str) -> Result<Pool> {
        let search = std::env::var_os("PATH").unwrap_or_default();
        Pool::with_search_path(root, jobs, models, section, &search)
    }

    /// Same as `new`, with ngspice looked up in `search` instead of `$PATH`.
    pub fn with_search_path(
        root: &Path,
        jobs: usize,
        models: &Path,
        section: &str,
        search: &OsStr,
    ) -> Result<Pool> {
        if jobs == 0 {
            bail!("the simulation pool needs at least one worker");
        }
        let program = locate("ngspice", search).with_context(|| {
            format!(
                "ngspice is not on PATH ({}), so no deck can be simulated; install ngspice and add its folder to PATH",
                describe_search(search)
            )
        })?;
        let (version, build) = ngspice_version(&program)?;
        let models_hash = closure_hash(models, section)
            .with_context(|| format!("model library {} section {}", models.display(), section))?;

        // Worker folders and cache
        fs::create_dir_all(root).with_context(|| format!("creating {}", root.display()))?;
        let mut workers = Vec::new();
        for index in 0..jobs {
            let folder = root.join(format!("worker-{}", index));
            fs::create_dir_all(&folder)
                .with_context(|| format!("creating {}", folder.display()))?;
            let init = folder.join(".spiceinit");
            fs::write(&init, SPICEINIT).with_context(|| format!("writing {}", init.display()))?;
            workers.push(folder);
        }
        let cache = root.join("cache");
        fs::create_dir_all(&cache).with_context(|| format!("creating {}", cache.display()))?;

        let stamp = format!(
            "* sunode ngspice    {} build sha256 {}\n* sunode spiceinit  sha256 {}\n* sunode models     sha256 {}\n",
            version,
            build,
            digest(SPICEINIT.as_bytes()),
            models_hash
        );
        Ok(Pool {
            program,
            workers,
            cache,
            failed: root.join("failed"),
            stamp,
            stats: Stats::default(),
        })
    }

    /// Looks decks up in, and stores them to, the cache of `other`.
    pub fn share_cache(&mut self, other: &Pool) {
        self.cache = other.cache.clone();
    }

    /// Core-seconds of the ngspice runs so far.
    pub fn core_seconds(&self) -> f64 {
        Stats::read(&self.stats.busy_ms) as f64 / 1e3
    }

    /// Deck text as it is run and hashed, with the pool's stamp after the title line.
    fn stamped(&self, deck: &str) -> String {
        match deck.split_once('\n') {
            Some((title, rest)) => format!("{}\n{}{}", title, self.stamp, rest),
            None => format!("{}\n{}", deck, self.stamp),
        }
    }

    /// Cache key of a deck: SHA-256 of its stamped text, with each model
    /// library that it loads named by the hash of its content.
    pub fn key(&self, deck: &str) -> Result<String> {
        Ok(digest(self.stamped(&keyed(deck)?).as_bytes()))
    }

    fn entry(&self, key: &str) -> PathBuf {
        self.cache.join(key)
    }
}

/// Deck text as the cache key reads it. The file of each `.lib FILE
/// SECTION` line is named by the SHA-256 of its content, because the
/// section library lies in the out folder, and a copy of the project at
/// another place (sign-off's fault copies) must find the same entries.
/// The files that it includes are covered by the pool's stamp. A relative
/// path is refused, because ngspice reads it from the worker's folder and
/// the key would describe another file.
pub fn keyed(deck: &str) -> Result<String> {
    let mut out = String::with_capacity(deck.len());
    for line in deck.split_inclusive('\n') {
        let words = words(line);
        let library = words
            .first()
            .is_some_and(|word| word.eq_ignore_ascii_case(".lib"))
            && words.len() == 3;
        if !library {
            out.push_str(line);
            continue;
        }
        ensure!(
            Path::new(&words[1]).is_absolute(),
            "the model library {} is not named by an absolute path",
            words[1]
        );
        let bytes = fs::read(&words[1])
            .with_context(|| format!("reading the model library {}", words[1]))?;
        out.push_str(&format!(".lib sha256:{} {}\n", digest(&bytes), words[2]));
    }
    Ok(out)
}

fn locate(program: &str, search: &OsStr) -> Option<PathBuf> {
    std::env::split_paths(search)
        .filter(|folder| !folder.as_os_str().is_empty())
        .map(|folder| folder.join(program))
        .find(|path| {
            fs::metadata(path)
                .is_ok_and(|meta| meta.is_file() && meta.permissions().mode() & 0o111 != 0)
        })
}

fn describe_search(search: &OsStr) -> String {
    if search.is_empty() {
        "PATH is empty".to_string()
    } else {
        format!("searched {}", search.to_string_lossy())
    }
}

/// Version word of `ngspice -v` and a hash of its whole banner, which names the build options.
fn ngspice_version(program: &Path) -> Result<(String, String)> {
    // A program that this process has just written can be busy for an
    // instant: a child that another thread forked while the file was open
    // holds it until that child execs
    let mut tries = 0;
    let output = loop {
        let result = Command::new(program)
            .arg("-v")
            .stdin(Stdio::null())
            .output();
        match result {
            Err(error)
                if error.kind() == std::io::ErrorKind::ExecutableFileBusy && tries < BUSY_TRIES =>
            {
                tries += 1;
                std::thread::sleep(Duration::from_millis(10));
            }
            other => break other.with_context(|| format!("running {} -v", program.display()))?,
        }
    };
    let banner = String::from_utf8_lossy(&output.stdout);
    let version = banner
        .split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .with_context(|| format!("{} -v printed no ngspice version", program.display()))?;
    Ok((version.to_string(), digest(&output.stdout)))
}

pub(crate) fn digest(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{:02x}", byte)).collect()
}

// ---------------------------------------------------------------------------
// Model include closure
// ---------------------------------------------------------------------------

/// One place that a file is read from: the whole file for `.include`, one section for `.lib`.
struct Reference {
    path: PathBuf,
    section: Option<String>,
    origin: Option<String>,
}

/// Hash over every file that `.lib MODELS SECTION` reaches, with its path and content.
fn closure_hash(models: &Path, section: &str) -> Result<String> {
    let mut files: BTreeMap<PathBuf, Vec<u8>> = BTreeMap::new();
    let mut reached: BTreeSet<(PathBuf, String)> = BTreeSet::new();
    let mut queue = vec![Reference {
        path: models.to_path_buf(),
        section: Some(section.to_string()),
        origin: None,
    }];

    while let Some(reference) = queue.pop() {
        let real = fs::canonicalize(&reference.path).map_err(|error| match &reference.origin {
            Some(origin) => anyhow!(
                "{} (named at {}) cannot be read: {}",
                reference.path.display(),
                origin,
                error
            ),
            None => anyhow!("{} cannot be read: {}", reference.path.display(), error),
        })?;
        let part = reference
            .section
            .as_deref()
            .map(str::to_ascii_lowercase)
            .unwrap_or_default();
        if !reached.insert((real.clone(), part)) {
            continue;
        }
        if !files.contains_key(&real) {
            let bytes = fs::read(&real).with_context(|| format!("reading {}", real.display()))?;
            files.insert(real.clone(), bytes);
        }
        let text = String::from_utf8_lossy(&files[&real]).into_owned();
        queue.extend(references(
            &text,
            &reference.path,
            reference.section.as_deref(),
        )?);
    }

    let mut hasher = Sha256::new();
    for (path, bytes) in &files {
        hasher.update(path.as_os_str().as_bytes());
        hasher.update([0]);
        hasher.update((bytes.len() as u64).to_le_bytes());
        hasher.update(bytes);
    }
    for (path, section) in &reached {
        hasher.update(path.as_os_str().as_bytes());
        hasher.update([0]);
        hasher.update(section.as_bytes());
        hasher.update([0]);
    }
    Ok(hex(&hasher.finalize()))
}

/// `.include` and `.lib FILE SECTION` lines of one file, read inside `section` or, for
/// an included file, outside every section definition.
fn references(text: &str, path: &Path, section: Option<&str>) -> Result<Vec<Reference>> {
    let folder = path.parent().unwrap_or(Path::new(""));
    let mut found = Vec::new();
    let mut defining: Option<String> = None;
    let mut section_seen = section.is_none();

    for (number, line) in text.lines().enumerate() {
        let words = words(line);
        let Some(command) = words.first().map(|word| word.to_ascii_lowercase()) else {
            continue;
        };

        // Section definitions
        if command == ".lib" && words.len() == 2 {
            if section.is_some_and(|wanted| wanted.eq_ignore_ascii_case(&words[1])) {
                section_seen = true;
            }
            defining = Some(words[1].clone());
            continue;
        }
        if command == ".endl" {
            defining = None;
            continue;
        }
        let active = match (section, &defining) {
            (Some(wanted), Some(current)) => wanted.eq_ignore_ascii_case(current),
            (None, None) => true,
            _ => false,
        };
        if !active {
            continue;
        }

        // Files reached
        let origin = Some(format!("{}:{}", path.display(), number + 1));
        if command.starts_with(".inc") && words.len() >= 2 {
            found.push(Reference {
                path: folder.join(&words[1]),
                section: None,
                origin,
            });
        } else if command == ".lib" && words.len() >= 3 {
            found.push(Reference {
                path: folder.join(&words[1]),
                section: Some(words[2].clone()),
                origin,
            });
        }
    }

    if !section_seen {
        bail!(
            "{} has no section {}",
            path.display(),
            section.unwrap_or_default()
        );
    }
    Ok(found)
}

/// Whitespace-separated words of a SPICE line, quotes removed, up to an inline comment.
pub(crate) fn words(line: &str) -> Vec<String> {
    let mut words = Vec::new();
    let mut rest = line.trim_start();
    while !rest.is_empty() {
        if rest.starts_with('$') || rest.starts_with(';') {
            break;
        }
        let quote = rest.chars().next().filter(|c| *c == '"' || *c == '\'');
        let (word, after) = match quote {
            Some(quote) => {
                let inner = &rest[1..];
                let end = inner.find(quote).unwrap_or(inner.len());
                (&inner[..end], inner.get(end + 1..).unwrap_or(""))
            }
            None => {
                let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
                (&rest[..end], &rest[end..])
            }
        };
        words.push(word.to_string());
        rest = after.trim_start();
    }
    words
}

// ---------------------------------------------------------------------------
// Cache entries
// ---------------------------------------------------------------------------

enum Entry {
    Missing,
    Damaged(String),
    Found(Values),
}

fn read_entry(path: &Path) -> Entry {
    match fs::read_to_string(path) {
        Ok(text) => match parse_entry(&text) {
            Ok(values) => Entry::Found(values),
            Err(reason) => Entry::Damaged(reason),
        },
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Entry::Missing,
        Err(error) => Entry::Damaged(error.to_string()),
    }
}

/// Entry text: one `name = number` line per value, closed by `end COUNT`.
fn format_entry(values: &Values) -> String {
    let mut text = String::new();
    for (name, value) in values {
        text.push_str(&format!("{} = {:e}\n", name, value));
    }
    text.push_str(&format!("end {}\n", values.len()));
    text
}

fn parse_entry(text: &str) -> std::result::Result<Values, String> {
    let body = text
        .strip_suffix('\n')
        .ok_or("it does not end with a newline")?;
    let mut lines: Vec<&str> = body.split('\n').collect();
    let last = lines.pop().unwrap_or_default();
    let count: usize = last
        .strip_prefix("end ")
        .and_then(|count| count.parse().ok())
        .ok_or("it has no closing count line")?;

    let mut values = Values::new();
    for line in lines {
        let (name, number) = line
            .split_once(" = ")
            .ok_or_else(|| format!("line '{}' is not name = number", line))?;
        let number: f64 = number
            .parse()
            .map_err(|_| format!("line '{}' is not name = number", line))?;
        values.insert(name.to_string(), number);
    }
    if values.len() != count {
        return Err(format!(
            "it holds {} values where its count line says {}",
            values.len(),
            count
        ));
    }
    Ok(values)
}

// Two workers can store the same key when a batch holds one deck twice, so every
// temporary file gets its own name.
static TEMPORARY: AtomicUsize = AtomicUsize::new(0);

fn store_entry(path: &Path, values: &Values) -> Result<()> {
    let name = path.file_name().unwrap_or_default().to_string_lossy();
    let serial = TEMPORARY.fetch_add(1, Ordering::Relaxed);
    let temporary = path.with_file_name(format!(".{}.{}.{}.tmp", name, std::process::id(), serial));
    fs::write(&temporary, format_entry(values))
        .with_context(|| format!("writing {}", temporary.display()))?;
    fs::rename(&temporary, path)
        .with_context(|| format!("renaming {} to {}", temporary.display(), path.display()))
}

// ---------------------------------------------------------------------------
// Output checks
// ---------------------------------------------------------------------------

// Messages that ngspice prints when a run or a measurement went wrong. A failed `meas`
// only prints "failed!" (or "failed" for a `.meas param`) and leaves its vector unset.
// Gmin and source stepping warnings are left out because a later step can recover.
const ERROR_MARKS: &[&str] = &[
    "error:",
    "fatal error",
    "panic:",
    "failed!",
    "timestep too small",
    "simulation(s) aborted",
    "simulation interrupted",
    "no simulations run",
    "no such command",
    "no such vector",
    "no such variable",
    "is not available or has zero length",
    "iteration limit reached",
    "could not find",
    "can't find",
    "cannot open",
];

fn error_line(line: &str) -> bool {
    let text = line.trim().to_ascii_lowercase();
    text.starts_with("error")
        || ERROR_MARKS.iter().any(|mark| text.contains(mark))
        || text
            .strip_suffix("failed")
            .is_some_and(|head| head.trim_end().ends_with('='))
}

/// `value: NAME = NUMBER`, or `Err` for a line that starts like one and does not parse.
/// ngspice wraps an echo in quotes when a vector expands to several words.
fn value_line(line: &str) -> Option<std::result::Result<(String, f64), ()>> {
    let text = line.trim().trim_start_matches('"');
    let rest = text.strip_prefix("value:")?;
    let parsed = rest.split_once('=').and_then(|(name, number)| {
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            return None;
        }
        number
            .trim()
            .parse::<f64>()
            .ok()
            .map(|number| (name.to_string(), number))
    });
    Some(parsed.ok_or(()))
}

/// Values of a finished run, or the reasons that it failed.
fn judge(
    exit: Option<i32>,
    lines: &[String],
    expect: &[String],
) -> std::result::Result<Values, String> {
    let mut problems = Vec::new();
    match exit {
        Some(0) => {}
        Some(code) => problems.push(format!("ngspice exited with status {}", code)),
        None => problems.push("ngspice was killed by a signal".to_string()),
    }

    let mut values = Values::new();
    let mut printed: BTreeMap<String, usize> = BTreeMap::new();
    for line in lines {
        match value_line(line) {
            Some(Ok((name, number))) => {
                if name == SECONDS {
                    problems.push(format!(
                        "the deck printed {}, a name that the cache keeps for itself",
                        SECONDS
                    ));
                }
                if !number.is_finite() {
                    problems.push(format!("{} = {} is not a finite number", name, number));
                }
                *printed.entry(name.clone()).or_default() += 1;
                values.insert(name, number);
            }
            Some(Err(())) => problems.push(format!("garbled value line '{}'", line.trim())),
            None if error_line(line) => problems.push(format!("ngspice printed '{}'", line.trim())),
            None => {}
        }
    }
    for (name, count) in &printed {
        if *count > 1 {
            problems.push(format!("{} printed {} times", name, count));
        }
    }
    for name in expect {
        if !printed.contains_key(name) {
            problems.push(format!("no value for {}", name));
        }
    }

    if problems.is_empty() {
        return Ok(values);
    }
    let more = problems.len().saturating_sub(PROBLEMS_SHOWN);
    problems.truncate(PROBLEMS_SHOWN);
    let mut reason = problems.join("; ");
    if more > 0 {
        reason.push_str(&format!("; and {} more", more));
    }
    Err(reason)
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

enum Event {
    Warning(String),
    Done(usize, Result<(Values, Option<f64>)>),
}

impl Pool {
    /// Runs every job on the workers and returns the results in job order.
    pub fn run(&self, jobs: Vec<Job>) -> Vec<Result<Values>> {
        self.run_timed(jobs)
            .into_iter()
            .map(|result| result.map(|(values, _)| values))
            .collect()
    }

    /// `run`, with the seconds of the ngspice run that made each result,
    /// whether it ran now or was stored in the cache by an earlier run.
    /// Entries stored before the seconds were kept give none.
    pub fn run_timed(&self, jobs: Vec<Job>) -> Vec<Result<(Values, Option<f64>)>> {
        let total = jobs.len();
        let mut results: Vec<Option<Result<(Values, Option<f64>)>>> =
            (0..total).map(|_| None).collect();
        let next = AtomicUsize::new(0);
        let mut progress = Progress::new(total, &self.stats);
        let (sender, receiver) = mpsc::channel();

        std::thread::scope(|scope| {
            for folder in self.workers.iter().take(total) {
                let sender = sender.clone();
                let (jobs, next) = (&jobs, &next);
                scope.spawn(move || loop {
                    let index = next.fetch_add(1, Ordering::Relaxed);
                    let Some(job) = jobs.get(index) else {
                        break;
                    };
                    let result = self.job(folder, job, &sender);
                    if result.is_err() {
                        Stats::count(&self.stats.failures);
                    }
                    if sender.send(Event::Done(index, result)).is_err() {
                        break;
                    }
                });
            }
            drop(sender);

            for event in receiver {
                match event {
                    Event::Warning(text) => progress.warn(&text),
                    Event::Done(index, result) => {
                        progress.step(&jobs[index].label, &self.stats);
                        results[index] = Some(result);
                    }
                }
            }
        });

        progress.finish();
        results
            .into_iter()
            .map(|result| result.expect("every job reports once"))
            .collect()
    }

    fn job(
        &self,
        folder: &Path,
        job: &Job,
        events: &mpsc::Sender<Event>,
    ) -> Result<(Values, Option<f64>)> {
        let deck = self.stamped(&job.deck);
        let key = self
            .key(&job.deck)
            .with_context(|| format!("{}: cache key", job.label))?;
        let entry = self.entry(&key);

        // Cache look-up
        match read_entry(&entry) {
            Entry::Found(mut values) if job.expect.iter().all(|name| values.contains_key(name)) => {
                Stats::count(&self.stats.hits);
                let seconds = values.remove(SECONDS);
                return Ok((values, seconds));
            }
            Entry::Found(_) | Entry::Missing => {}
            Entry::Damaged(reason) => {
                Stats::count(&self.stats.truncated);
                let _ = events.send(Event::Warning(format!(
                    "cache entry {} of {} is damaged ({}), so it is run again",
                    entry.display(),
                    job.label,
                    reason
                )));
            }
        }
        Stats::count(&self.stats.misses);

        // ngspice run
        let deck_path = folder.join(DECK);
        fs::write(&deck_path, &deck)
            .with_context(|| format!("{}: writing {}", job.label, deck_path.display()))?;
        Stats::count(&self.stats.runs);
        let started = Instant::now();
        let launched = self.launch(folder);
        let elapsed = started.elapsed();
        self.stats
            .busy_ms
            .fetch_add(elapsed.as_millis() as usize, Ordering::Relaxed);
        let (exit, lines) = launched.with_context(|| {
            format!(
                "{}: running {} in {}",
                job.label,
                self.program.display(),
                folder.display()
            )
        })?;

        match judge(exit, &lines, &job.expect) {
            Ok(values) => {
                let seconds = elapsed.as_secs_f64();
                let mut stored = values.clone();
                stored.insert(SECONDS.to_string(), seconds);
                store_entry(&entry, &stored)
                    .with_context(|| format!("{}: storing its cache entry", job.label))?;
                Ok((values, Some(seconds)))
            }
            Err(reason) => Err(self.failure(job, &key, &deck, &lines, &reason)),
        }
    }

    /// Runs `ngspice -b` on the folder's deck and returns its exit code and output lines.
    fn launch(&self, folder: &Path) -> Result<(Option<i32>, Vec<String>)> {
        let log_path = folder.join(LOG);
        let log =
            File::create(&log_path).with_context(|| format!("creating {}", log_path.display()))?;
        let mut child = Command::new(&self.program)
            .arg("-b")
            .arg(DECK)
            .current_dir(folder)
            .stdin(Stdio::null())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()?;
        let stdout = child.stdout.take().context("no stdout pipe")?;
        let stderr = child.stderr.take().context("no stderr pipe")?;

        // Both streams are read line by line so that a block of stdout never splits a
        // line around a message on stderr.
        let shared = Mutex::new(Output {
            log: LineWriter::new(log),
            lines: Vec::new(),
            error: None,
        });
        std::thread::scope(|scope| {
            scope.spawn(|| copy_lines(stderr, &shared));
            copy_lines(stdout, &shared);
        });
        let status = child.wait()?;

        let output = shared
            .into_inner()
            .map_err(|_| anyhow!("output reader panicked"))?;
        if let Some(error) = output.error {
            return Err(error).with_context(|| format!("writing {}", log_path.display()));
        }
        Ok((status.code(), output.lines))
    }

    /// Keeps the deck and log of a failed run and builds its error.
    fn failure(
        &self,
        job: &Job,
        key: &str,
        deck: &str,
        lines: &[String],
        reason: &str,
    ) -> anyhow::Error {
        let kept = self
            .failed
            .join(format!("{}-{}", folder_name(&job.label), &key[..12]));
        let saved = fs::create_dir_all(&kept)
            .and_then(|_| fs::write(kept.join(DECK), deck))
            .and_then(|_| {
                fs::write(
                    kept.join(LOG),
                    lines
                        .iter()
                        .map(|line| format!("{}\n", line))
                        .collect::<String>(),
                )
            });
        let place = match saved {
            Ok(()) => format!("deck and log kept in {}", kept.display()),
            Err(error) => format!(
                "deck and log could not be kept in {} ({})",
                kept.display(),
                error
            ),
        };
        let mut tail: Vec<String> = lines
            .iter()
            .rev()
            .filter(|line| !line.trim().is_empty())
            .take(TAIL_LINES)
            .map(|line| format!("    | {}", line))
            .collect();
        tail.reverse();
        anyhow!(
            "{}: ngspice run failed: {}\n  {}\n  last lines of {}:\n{}",
            job.label,
            reason,
            place,
            LOG,
            tail.join("\n")
        )
    }
}

struct Output {
    log: LineWriter<File>,
    lines: Vec<String>,
    error: Option<std::io::Error>,
}

// A log write error is kept and reading goes on, because a reader that stops leaves
// ngspice blocked on a full pipe.
fn copy_lines(stream: impl Read, shared: &Mutex<Output>) {
    let mut reader = BufReader::new(stream);
    let mut buffer = Vec::new();
    loop {
        buffer.clear();
        match reader.read_until(b'\n', &mut buffer) {
            Ok(0) | Err(_) => return,
            Ok(_) => {}
        }
        let line = String::from_utf8_lossy(&buffer)
            .trim_end_matches(['\n', '\r'])
            .to_string();
        let mut output = shared
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        if output.error.is_none() {
            if let Err(error) = writeln!(output.log, "{}", line) {
                output.error = Some(error);
            }
        }
        output.lines.push(line);
    }
}

pub fn folder_name(label: &str) -> String {
    label
        .chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || c == '-' || c == '_' || c == '.' {
                c
            } else {
                '_'
            }
        })
        .take(80)
        .collect()
}

// ---------------------------------------------------------------------------
// Progress
// ---------------------------------------------------------------------------

/// A bar on a terminal, otherwise one line at every tenth of the batch for CI logs.
struct Progress {
    total: usize,
    done: usize,
    tenths: usize,
    started: Instant,
    hits_before: usize,
    failures_before: usize,
    bar: Option<ProgressBar>,
}

impl Progress {
    fn new(total: usize, stats: &Stats) -> Progress {
        let bar = (total > 0 && std::io::stderr().is_terminal()).then(|| {
            let bar = ProgressBar::new(total as u64);
            let style =
                ProgressStyle::with_template("sim [{bar:30}] {pos}/{len} eta {eta} {wide_msg}")
                    .expect("fixed template")
                    .progress_chars("=> ");
            bar.set_style(style);
            bar.enable_steady_tick(Duration::from_millis(500));
            bar
        });
        Progress {
            total,
            done: 0,
            tenths: 0,
            started: Instant::now(),
            hits_before: Stats::read(&stats.hits),
            failures_before: Stats::read(&stats.failures),
            bar,
        }
    }

    fn step(&mut self, label: &str, stats: &Stats) {
        self.done += 1;
        if let Some(bar) = &self.bar {
            bar.set_message(label.to_string());
            bar.inc(1);
            return;
        }
        let tenths = self.done * 10 / self.total;
        if tenths > self.tenths {
            self.tenths = tenths;
            let elapsed = self.started.elapsed();
            let left = elapsed.mul_f64((self.total - self.done) as f64 / self.done as f64);
            eprintln!(
                "sim: {}/{} decks, {} from cache, {} failed, eta {}, last {}",
                self.done,
                self.total,
                Stats::read(&stats.hits) - self.hits_before,
                Stats::read(&stats.failures) - self.failures_before,
                duration(left),
                label
            );
        }
    }

    fn warn(&self, text: &str) {
        match &self.bar {
            Some(bar) => bar.println(format!("warning: {}", text)),
            None => eprintln!("warning: {}", text),
        }
    }

    fn finish(self) {
        if let Some(bar) = self.bar {
            bar.finish_and_clear();
        }
    }
}

fn duration(span: Duration) -> String {
    let seconds = span.as_secs();
    match seconds {
        0..=59 => format!("{}s", seconds),
        60..=3599 => format!("{}m{:02}s", seconds / 60, seconds % 60),
        _ => format!("{}h{:02}m", seconds / 3600, seconds % 3600 / 60),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // -----------------------------------------------------------------------
    // Fixtures
    // -----------------------------------------------------------------------

    /// Copy of tests/cases/sim, so that a test can edit the library.
    fn library(folder: &Path) -> PathBuf {
        let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sim");
        let target = folder.join("lib");
        for name in [
            "models.lib",
            "broken.lib",
            "corners/tt.spice",
            "corners/ss.spice",
            "parts/rc.spice",
        ] {
            let path = target.join(name);
            fs::create_dir_all(path.parent().unwrap()).unwrap();
            fs::copy(source.join(name), &path).unwrap();
        }
        target.join("models.lib")
    }

    /// RC stage through the library, with the output threshold of its one measurement.
    fn rc_deck(models: &Path, target: &str) -> String {
        format!(
            "rc stage through the test library\n\
             .lib \"{}\" tt\n\
             v1 in 0 pwl 0 0 1n 0 1.1n 1.8\n\
             x1 in out rc\n\
             .control\n\
             set numdgt=17\n\
             tran 10p 5n\n\
             meas tran tdel trig v(in) val=0.9 rise=1 targ v(out) val={} rise=1\n\
             let d_0_0 = tdel\n\
             echo -n \"value: \"\n\
             print d_0_0\n\
             .endc\n\
             .end\n",
            models.display(),
            target
        )
    }

    fn job(label: &str, deck: String, expect: &[&str]) -> Job {
        Job::new(
            label,
            deck,
            expect.iter().map(|name| name.to_string()).collect(),
        )
    }

    fn entries(root: &Path) -> usize {
        fs::read_dir(root.join("cache")).unwrap().count()
    }

    fn count(counter: &AtomicUsize) -> usize {
        Stats::read(counter)
    }

    // -----------------------------------------------------------------------
    // Cache
    // -----------------------------------------------------------------------

    #[test]
    fn same_deck_hits_without_ngspice() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let pool = Pool::new(&root, 2, &models, "tt").unwrap();
        for worker in 0..2 {
            let init =
                fs::read_to_string(root.join(format!("worker-{}/.spiceinit", worker))).unwrap();
            assert_eq!(init, SPICEINIT);
        }

        let first = pool.run(vec![job("rc", rc_deck(&models, "0.9"), &["d_0_0"])]);
        let delay = first[0].as_ref().unwrap()["d_0_0"];
        assert!((delay - 6.93567e-10).abs() < 1e-14, "{}", delay);
        fs::remove_file(root.join("worker-0").join(LOG)).unwrap();

        let second = pool.run(vec![job("rc", rc_deck(&models, "0.9"), &["d_0_0"])]);
        assert_eq!(second[0].as_ref().unwrap()["d_0_0"], delay);
        assert!(
            !root.join("worker-0").join(LOG).exists() && !root.join("worker-1").join(LOG).exists()
        );
        assert_eq!(
            (
                count(&pool.stats.hits),
                count(&pool.stats.misses),
                count(&pool.stats.runs)
            ),
            (1, 1, 1)
        );

        // stamp after the title line
        let stamped = pool.stamped(&rc_deck(&models, "0.9"));
        let lines: Vec<&str> = stamped.lines().collect();
        assert_eq!(lines[0], "rc stage through the test library");
        assert!(
            lines[1].starts_with("* sunode ngspice    ngspice-"),
            "{}",
            lines[1]
        );
        assert!(lines[2].starts_with("* sunode spiceinit  sha256 "));
        assert!(lines[3].starts_with("* sunode models     sha256 "));
        assert!(lines[4].starts_with(".lib "));
    }

    #[test]
    fn changed_character_misses() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let pool = Pool::new(&root, 1, &models, "tt").unwrap();
        let deck = rc_deck(&models, "0.9");
        let changed = deck.replace("tran 10p 5n", "tran 10p 6n");
        assert_eq!(deck.len(), changed.len());
        assert_ne!(pool.key(&deck).unwrap(), pool.key(&changed).unwrap());

        let results = pool.run(vec![
            job("rc", deck, &["d_0_0"]),
            job("rc longer", changed, &["d_0_0"]),
        ]);
        assert!(results.iter().all(|result| result.is_ok()));
        assert_eq!((count(&pool.stats.hits), count(&pool.stats.runs)), (0, 2));
        assert_eq!(entries(&root), 2);
    }

    #[test]
    fn changed_include_misses() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let deck = rc_deck(&models, "0.9");
        let first = Pool::new(&root, 1, &models, "tt").unwrap();
        assert!(first.run(vec![job("rc", deck.clone(), &["d_0_0"])])[0].is_ok());

        // a file outside the section leaves the key alone
        let slow = folder.path().join("lib/corners/ss.spice");
        fs::write(&slow, fs::read_to_string(&slow).unwrap() + "* edited\n").unwrap();
        let same = Pool::new(&root, 1, &models, "tt").unwrap();
        assert_eq!(same.key(&deck).unwrap(), first.key(&deck).unwrap());
        assert!(same.run(vec![job("rc", deck.clone(), &["d_0_0"])])[0].is_ok());
        assert_eq!(count(&same.stats.hits), 1);

        // two includes down from the section
        let stage = folder.path().join("lib/parts/rc.spice");
        fs::write(&stage, fs::read_to_string(&stage).unwrap() + "* edited\n").unwrap();
        let changed = Pool::new(&root, 1, &models, "tt").unwrap();
        assert_ne!(changed.key(&deck).unwrap(), first.key(&deck).unwrap());
        assert!(changed.run(vec![job("rc", deck, &["d_0_0"])])[0].is_ok());
        assert_eq!(
            (count(&changed.stats.hits), count(&changed.stats.runs)),
            (0, 1)
        );
    }

    /// A copy of the project writes the section library into its own out
    /// folder, so its decks name the library at another path.
    #[test]
    fn section_library_is_keyed_by_its_content() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let copy = |name: &str| folder.path().join(name);
        let first_library =
            crate::models::section_library(&models, "tt", &copy("first/build/models")).unwrap();
        let second_library =
            crate::models::section_library(&models, "tt", &copy("second/build/models")).unwrap();
        assert_ne!(first_library, second_library);
        let first_deck = rc_deck(&first_library, "0.9");
        let second_deck = rc_deck(&second_library, "0.9");
        assert_ne!(first_deck, second_deck);

        let first = Pool::new(&copy("first/build/sim"), 1, &models, "tt").unwrap();
        assert!(first.run(vec![job("rc", first_deck.clone(), &["d_0_0"])])[0].is_ok());

        // The second copy starts with the first copy's cache
        let cache = copy("second/build/sim/cache");
        fs::create_dir_all(&cache).unwrap();
        for entry in fs::read_dir(copy("first/build/sim/cache")).unwrap() {
            let entry = entry.unwrap();
            fs::copy(entry.path(), cache.join(entry.file_name())).unwrap();
        }
        let second = Pool::new(&copy("second/build/sim"), 1, &models, "tt").unwrap();
        let key = second.key(&second_deck).unwrap();
        assert_eq!(key, first.key(&first_deck).unwrap());
        assert!(second.run(vec![job("rc", second_deck.clone(), &["d_0_0"])])[0].is_ok());
        assert_eq!(
            (count(&second.stats.hits), count(&second.stats.runs)),
            (1, 0)
        );

        // One byte of the section library
        let text = fs::read_to_string(&second_library).unwrap();
        let at = text.find("sunode").unwrap();
        let mut bytes = text.into_bytes();
        bytes[at] = b'S';
        fs::write(&second_library, &bytes).unwrap();
        assert_ne!(second.key(&second_deck).unwrap(), key);

        // A relative path, and a library that cannot be read, fail the job
        let relative = second_deck.replace(
            second_library.to_str().unwrap(),
            "build/models/sky130__tt.lib",
        );
        let error = format!("{:#}", second.key(&relative).unwrap_err());
        assert!(error.contains("not named by an absolute path"), "{}", error);
        fs::remove_file(&second_library).unwrap();
        assert!(second.key(&second_deck).is_err());
        let results = second.run(vec![job("rc", second_deck, &["d_0_0"])]);
        let error = format!("{:#}", results[0].as_ref().unwrap_err());
        assert!(error.contains("model library"), "{}", error);
        assert_eq!(count(&second.stats.runs), 0);
    }

    #[test]
    fn seconds_of_a_run_come_back_from_the_cache() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let pool = Pool::new(&folder.path().join("sim"), 1, &models, "tt").unwrap();
        let deck = rc_deck(&models, "0.9");
        let run = || {
            pool.run_timed(vec![job("rc", deck.clone(), &["d_0_0"])])
                .remove(0)
                .unwrap()
        };
        let (values, seconds) = run();
        let (cached, again) = run();
        assert_eq!(values, cached);
        assert!(!values.contains_key(SECONDS));
        assert!(seconds.is_some_and(|seconds| seconds > 0.0));
        assert_eq!(seconds, again);
        assert_eq!((count(&pool.stats.runs), count(&pool.stats.hits)), (1, 1));

        // A deck may not print the cache's own name
        let printing = deck.replace("echo -n", "echo \"value: sunode.seconds = 1\"\necho -n");
        assert_ne!(printing, deck);
        let error = format!(
            "{:#}",
            pool.run(vec![job("rc", printing, &["d_0_0"])])[0]
                .as_ref()
                .unwrap_err()
        );
        assert!(error.contains("keeps for itself"), "{}", error);

        // An entry stored before the seconds were kept gives none
        let entry = pool.entry(&pool.key(&deck).unwrap());
        fs::write(&entry, format_entry(&values)).unwrap();
        assert_eq!(run(), (values, None));
    }

    #[test]
    fn truncated_entry_is_reported_and_rewritten() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let pool = Pool::new(&root, 1, &models, "tt").unwrap();
        let deck = rc_deck(&models, "0.9");
        let expected = pool
            .run(vec![job("rc", deck.clone(), &["d_0_0"])])
            .remove(0)
            .unwrap();

        let entry = pool.entry(&pool.key(&deck).unwrap());
        let text = fs::read_to_string(&entry).unwrap();
        assert!(text.ends_with("end 2\n"), "{}", text);
        fs::write(&entry, &text[..text.len() - 3]).unwrap();

        let again = pool
            .run(vec![job("rc", deck.clone(), &["d_0_0"])])
            .remove(0)
            .unwrap();
        assert_eq!(again, expected);
        assert_eq!(
            (count(&pool.stats.truncated), count(&pool.stats.runs)),
            (1, 2)
        );
        let rewritten = parse_entry(&fs::read_to_string(&entry).unwrap()).unwrap();
        assert_eq!(rewritten["d_0_0"], expected["d_0_0"]);
        assert!(rewritten[SECONDS] > 0.0);

        pool.run(vec![job("rc", deck, &["d_0_0"])])
            .remove(0)
            .unwrap();
        assert_eq!((count(&pool.stats.hits), count(&pool.stats.runs)), (1, 2));
    }

    // -----------------------------------------------------------------------
    // Failed runs
    // -----------------------------------------------------------------------

    #[test]
    fn failed_runs_are_errors_and_never_cached() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let pool = Pool::new(&root, 2, &models, "tt").unwrap();

        let good = rc_deck(&models, "0.9");
        let unreached = rc_deck(&models, "5");
        let garbled = good.replace("print d_0_0", "echo oops");
        let exit = good.replace(".endc", "quit 3\n.endc");
        let jobs = vec![
            job("failed meas", unreached, &["d_0_0"]),
            job("missing value", good.clone(), &["d_0_0", "d_0_1"]),
            job("good", good, &["d_0_0"]),
            job("garbled value", garbled, &["d_0_0"]),
            job("exit status", exit, &["d_0_0"]),
        ];
        let results = pool.run(jobs);

        let errors: Vec<String> = results
            .iter()
            .enumerate()
            .filter(|(index, _)| *index != 2)
            .map(|(_, result)| format!("{:#}", result.as_ref().unwrap_err()))
            .collect();
        assert!(results[2].is_ok());
        assert!(
            errors[0].starts_with("failed meas: ") && errors[0].contains("failed!"),
            "{}",
            errors[0]
        );
        assert!(
            errors[0].contains("is not available or has zero length"),
            "{}",
            errors[0]
        );
        assert!(
            errors[1].starts_with("missing value: ") && errors[1].contains("no value for d_0_1"),
            "{}",
            errors[1]
        );
        assert!(
            errors[2].starts_with("garbled value: ") && errors[2].contains("garbled value line"),
            "{}",
            errors[2]
        );
        assert!(
            errors[3].starts_with("exit status: ") && errors[3].contains("status 3"),
            "{}",
            errors[3]
        );
        assert!(errors
            .iter()
            .all(|error| error.contains("last lines of ngspice.log")));

        assert_eq!(entries(&root), 1);
        assert_eq!(count(&pool.stats.failures), 4);
        let kept: Vec<PathBuf> = fs::read_dir(root.join("failed"))
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .collect();
        assert_eq!(kept.len(), 4);
        for place in kept {
            assert!(
                place.join(DECK).is_file() && place.join(LOG).is_file(),
                "{}",
                place.display()
            );
        }
    }

    #[test]
    fn missing_ngspice_is_a_clear_error() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let error = Pool::with_search_path(&root, 1, &models, "tt", OsStr::new(""))
            .err()
            .unwrap()
            .to_string();
        assert!(
            error.contains("ngspice is not on PATH (PATH is empty)"),
            "{}",
            error
        );
        let error = Pool::with_search_path(&root, 1, &models, "tt", folder.path().as_os_str())
            .err()
            .unwrap()
            .to_string();
        assert!(
            error.contains("ngspice is not on PATH (searched "),
            "{}",
            error
        );
    }

    #[test]
    fn missing_model_file_fails() {
        let folder = tempfile::tempdir().unwrap();
        let models = library(folder.path());
        let root = folder.path().join("sim");
        let broken = models.with_file_name("broken.lib");
        let error = format!("{:#}", Pool::new(&root, 1, &broken, "tt").err().unwrap());
        assert!(
            error.contains("corners/absent.spice (named at ") && error.contains("broken.lib:4"),
            "{}",
            error
        );
        let error = format!("{:#}", Pool::new(&root, 1, &models, "ff").err().unwrap());
        assert!(error.contains("has no section ff"), "{}", error);
        let error = format!(
            "{:#}",
            Pool::new(&root, 1, &models.with_file_name("none.lib"), "tt")
                .err()
                .unwrap()
        );
        assert!(error.contains("none.lib cannot be read"), "{}", error);
    }

    // -----------------------------------------------------------------------
    // Output and entry parsing
    // -----------------------------------------------------------------------

    #[test]
    fn error_lines_of_ngspice() {
        for line in [
            "Error: &tbad: no such variable.",
            "Error on line 4 or its substitute:",
            " meas tran tbad trig v(in) val=0.9 rise=1 targ v(out) val=5 rise=1 failed!",
            "tdel                =   failed",
            "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out\"",
            "tran simulation(s) aborted",
            "nosuchcommand: no such command available in ngspice",
            "Warning from checkvalid: vector nonode is not available or has zero length.",
            "ERROR: fatal error in ngspice, exit(1)",
        ] {
            assert!(error_line(line), "{}", line);
        }
        for line in [
            "Note: Simulation executed from .control section ",
            "tdel                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09",
            "Warning: Dynamic gmin stepping failed",
            "option SCALE: Scale is set to 1e-06 for instance and model parameters",
            "No. of Data Rows : 514",
        ] {
            assert!(!error_line(line), "{}", line);
        }
    }

    #[test]
    fn judging_output() {
        let lines = |text: &str| text.lines().map(str::to_string).collect::<Vec<String>>();
        let expect = vec!["a".to_string(), "b".to_string()];

        let values = judge(
            Some(0),
            &lines("Note: x\nvalue: a = 6.93567E-10\nvalue: b = -2\n"),
            &expect,
        )
        .unwrap();
        assert_eq!(values["a"], 6.93567e-10);
        assert_eq!(values["b"], -2.0);

        let reason = judge(
            Some(0),
            &lines("value: a = 1\nvalue: a = 2\nvalue: b = nan\n"),
            &expect,
        )
        .unwrap_err();
        assert!(
            reason.contains("a printed 2 times")
                && reason.contains("b = NaN is not a finite number"),
            "{}",
            reason
        );
        let reason = judge(
            Some(0),
            &lines("value: a = 1\n\"value: b = 0 1 2\"\n"),
            &expect,
        )
        .unwrap_err();
        assert!(reason.contains("garbled value line"), "{}", reason);
        let reason = judge(None, &lines("value: a = 1\nvalue: b = 1\n"), &expect).unwrap_err();
        assert!(reason.contains("killed by a signal"), "{}", reason);
    }

    #[test]
    fn entries_round_trip_and_damage_is_found() {
        let values: Values = [
            ("d_0_0".to_string(), 6.935673e-10),
            ("q".to_string(), -1.0 / 3.0),
        ]
        .into_iter()
        .collect();
        let text = format_entry(&values);
        assert_eq!(parse_entry(&text).unwrap(), values);
        assert_eq!(parse_entry("end 0\n").unwrap(), Values::new());
        for cut in 0..text.len() {
            assert!(parse_entry(&text[..cut]).is_err(), "{:?}", &text[..cut]);
        }
        assert!(parse_entry("q = 1\nend 2\n").is_err());
    }

    #[test]
    fn spice_words() {
        assert_eq!(
            words(".include \"a b/c.spice\" $ note"),
            vec![".include", "a b/c.spice"]
        );
        assert_eq!(
            words("  .LIB 'x.lib'  tt ; note"),
            vec![".LIB", "x.lib", "tt"]
        );
        assert!(words("   ").is_empty());
    }
}
