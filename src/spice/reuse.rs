// Kept transistor-level runs

use std::collections::{HashMap, HashSet};
use std::fmt::{self, Write as _};
use std::fs;
use std::io;
use std::ops::Range;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, RwLock};
use std::time::SystemTime;

use sha2::{Digest, Sha256};

use super::children;
use super::runner::{Failure, RunSpec, LOG_FILE};
use crate::drivers::Kit;

/// Folder of the kept runs below a bench's build folder.
pub const KEPT_FOLDER: &str = "runs/reuse";
/// File of a kept run that gives its key and the SHA-256 of its deck, and lists the name, length
/// and SHA-256 of each other file.
pub const MANIFEST_FILE: &str = "manifest.txt";

/// Kept runs of one build folder.
#[derive(Debug, Clone, PartialEq)]
pub struct Store {
    pub folder: PathBuf,
    /// Run every spec again, and keep the new runs in place of the old
    pub fresh: bool,
}

/// SHA-256 of everything that a run's output depends on, in hex.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Key(pub String);

impl fmt::Display for Key {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.0)
    }
}

/// What a store holds under one key.
#[derive(Debug)]
pub enum Lookup {
    /// Every file of the kept run, checked against its manifest
    Kept(Vec<(String, Vec<u8>)>),
    Absent,
    /// A missing, truncated or changed file, described
    Damaged(String),
}

// Store used by `run`, `run_with`, `run_all` and `run_all_with`
static STORE: RwLock<Option<Store>> = RwLock::new(None);

/// Sets the store of the runs that name no store of their own, or none.
pub fn keep_runs(store: Option<Store>) {
    *STORE.write().unwrap_or_else(|e| e.into_inner()) = store;
}

pub(super) fn current() -> Option<Store> {
    STORE.read().unwrap_or_else(|e| e.into_inner()).clone()
}

static REUSED: AtomicUsize = AtomicUsize::new(0);
static RAN: AtomicUsize = AtomicUsize::new(0);

/// Successful runs of this process, reused and simulated.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Tally {
    pub reused: usize,
    pub ran: usize,
}

/// Runs counted so far; a bench takes the difference of two tallies.
pub fn tally() -> Tally {
    Tally {
        reused: REUSED.load(Ordering::SeqCst),
        ran: RAN.load(Ordering::SeqCst),
    }
}

pub(super) fn count(reused: bool) {
    let counter = if reused { &REUSED } else { &RAN };
    counter.fetch_add(1, Ordering::SeqCst);
}

impl Tally {
    pub fn since(self, earlier: Tally) -> Tally {
        Tally {
            reused: self.reused - earlier.reused,
            ran: self.ran - earlier.ran,
        }
    }
}

impl fmt::Display for Tally {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let runs = if self.reused == 1 { "run" } else { "runs" };
        write!(formatter, "reused {} {runs}, ran {}", self.reused, self.ran)
    }
}

impl Store {
    /// The kept runs of `build`.
    pub fn new(build: &Path, fresh: bool) -> Store {
        Store {
            folder: build.join(KEPT_FOLDER),
            fresh,
        }
    }

    /// Folder of the run kept under `key`.
    pub fn path(&self, key: &Key) -> PathBuf {
        self.folder.join(&key.0)
    }

    /// The kept files of `key`: the log and the spec's data files, each as long as its manifest
    /// says and with the same SHA-256, when the manifest gives this key and the SHA-256 of this
    /// spec's deck.
    pub fn read(&self, key: &Key, spec: &RunSpec) -> Lookup {
        let folder = self.path(key);
        if !folder.exists() {
            return Lookup::Absent;
        }
        let manifest = match fs::read_to_string(folder.join(MANIFEST_FILE)) {
            Ok(text) => text,
            Err(error) => {
                return Lookup::Damaged(format!("{MANIFEST_FILE} can't be read: {error}"))
            }
        };
        let garbled =
            |line: &str| Lookup::Damaged(format!("{MANIFEST_FILE} has a garbled line: {line}"));
        let mut named = HashMap::new();
        let mut listed = HashMap::new();
        for line in manifest.lines() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            match fields[..] {
                [field @ ("key" | "deck"), digest] => {
                    if named.insert(field, digest).is_some() {
                        return garbled(line);
                    }
                }
                [name, length, digest] => {
                    let Ok(length) = length.parse::<u64>() else {
                        return garbled(line);
                    };
                    listed.insert(name, (length, digest));
                }
                _ => return garbled(line),
            }
        }

        // the run's own key and deck
        match named.get("key") {
            None => {
                return Lookup::Damaged(format!(
                    "{MANIFEST_FILE} gives no key, as an older store's does"
                ))
            }
            Some(&kept) if kept != key.0 => {
                return Lookup::Damaged(format!(
                    "{MANIFEST_FILE} gives key {kept}, so the run was kept under another key"
                ))
            }
            Some(_) => {}
        }
        let deck = match deck_digest(spec) {
            Ok(digest) => digest,
            Err(error) => return Lookup::Damaged(format!("the deck can't be hashed: {error}")),
        };
        match named.get("deck") {
            None => {
                return Lookup::Damaged(format!(
                    "{MANIFEST_FILE} gives no SHA-256 of the deck, as an older store's does"
                ))
            }
            Some(&kept) if kept != deck => {
                return Lookup::Damaged(format!(
                    "{MANIFEST_FILE} gives the SHA-256 of another deck"
                ))
            }
            Some(_) => {}
        }

        let mut files = Vec::new();
        for name in kept_names(spec) {
            let Some(&(length, digest)) = listed.get(name.as_str()) else {
                return Lookup::Damaged(format!("{MANIFEST_FILE} does not list {name}"));
            };
            let bytes = match fs::read(folder.join(&name)) {
                Ok(bytes) => bytes,
                Err(error) => return Lookup::Damaged(format!("{name} can't be read: {error}")),
            };
            if bytes.len() as u64 != length {
                return Lookup::Damaged(format!(
                    "{name} has {} bytes, the manifest says {length}",
                    bytes.len()
                ));
            }
            if hex(&Sha256::digest(&bytes)) != digest {
                return Lookup::Damaged(format!(
                    "{name} does not match its SHA-256 in the manifest"
                ));
            }
            files.push((name, bytes));
        }
        Lookup::Kept(files)
    }

    /// Fails unless a file can be written in the store's folder, which is created if needed.
    ///
    /// A folder found writable is not tried again by this process.
    pub fn check_writable(&self) -> Result<(), Failure> {
        static WRITABLE: Mutex<Option<HashSet<PathBuf>>> = Mutex::new(None);
        if lock(&WRITABLE)
            .as_ref()
            .is_some_and(|folders| folders.contains(&self.folder))
        {
            return Ok(());
        }
        let failed = |error| Failure::Keep {
            path: self.folder.clone(),
            error,
        };

        // write and remove a probe file
        if self.folder.exists() && !self.folder.is_dir() {
            return Err(failed(io::Error::new(
                io::ErrorKind::NotADirectory,
                "it is a file, not a folder",
            )));
        }
        fs::create_dir_all(&self.folder).map_err(failed)?;
        let probe = self.folder.join(format!(".probe-{}", unique("store")));
        fs::write(&probe, b"").map_err(failed)?;
        fs::remove_file(&probe).map_err(failed)?;
        lock(&WRITABLE)
            .get_or_insert_with(HashSet::new)
            .insert(self.folder.clone());
        Ok(())
    }

    /// Keeps the log and data files of the successful run in `spec.dir` under `key`.
    ///
    /// The files go to a folder of their own, with the manifest last, which is renamed to the
    /// key once complete. The manifest begins with the key and the SHA-256 of the deck. When
    /// another worker has kept the same key first, its run stays and this one is dropped; under
    /// `fresh` an older kept run is replaced.
    pub fn keep(&self, key: &Key, spec: &RunSpec) -> Result<(), Failure> {
        let target = self.path(key);
        let partial = self.folder.join(format!(".partial-{}", unique(&key.0)));
        let failed = |path: &Path, error: io::Error| Failure::Keep {
            path: path.to_path_buf(),
            error,
        };

        // copy the files, then the manifest
        fs::create_dir_all(&partial).map_err(|e| failed(&partial, e))?;
        let mut manifest = format!("key {key}\ndeck {}\n", deck_digest(spec)?);
        for name in kept_names(spec) {
            let bytes = fs::read(spec.dir.join(&name)).map_err(Failure::Folder)?;
            fs::write(partial.join(&name), &bytes).map_err(|e| failed(&partial, e))?;
            writeln!(
                manifest,
                "{name} {} {}",
                bytes.len(),
                hex(&Sha256::digest(&bytes))
            )
            .unwrap();
        }
        fs::write(partial.join(MANIFEST_FILE), manifest).map_err(|e| failed(&partial, e))?;

        // rename it into place
        if self.fresh {
            self.discard(key);
        }
        match fs::rename(&partial, &target) {
            Ok(()) => Ok(()),
            Err(_) if target.is_dir() => {
                let _ = fs::remove_dir_all(&partial);
                Ok(())
            }
            Err(error) => {
                let _ = fs::remove_dir_all(&partial);
                Err(failed(&target, error))
            }
        }
    }

    /// Removes the run kept under `key`, if any.
    ///
    /// The folder is renamed away before it is removed, so no reader sees it half removed.
    pub fn discard(&self, key: &Key) {
        let doomed = self.folder.join(format!(".discarded-{}", unique(&key.0)));
        if fs::rename(self.path(key), &doomed).is_ok() {
            let _ = fs::remove_dir_all(&doomed);
        }
    }
}

// Name a temporary folder that no other worker or process uses.
fn unique(name: &str) -> String {
    static NEXT: AtomicUsize = AtomicUsize::new(0);
    format!(
        "{name}-{}-{}",
        std::process::id(),
        NEXT.fetch_add(1, Ordering::SeqCst)
    )
}

// The log, then the data files, of a spec.
fn kept_names(spec: &RunSpec) -> Vec<String> {
    let mut names = vec![LOG_FILE.to_string()];
    names.extend(spec.data.iter().cloned());
    names
}

/// Key of `spec` run by `program`.
///
/// The key hashes the ngspice version, the kit's start-up file with each OSDI file replaced by
/// the hash of its contents, the names of the kept data files, and the deck with each included
/// file replaced by the hash of its own text, whose includes are replaced in turn. No path
/// enters the key, so one deck with its header at two paths gives one key.
pub fn key(program: &str, spec: &RunSpec) -> Result<Key, Failure> {
    let mut hasher = Sha256::new();
    let mut field = |name: &str, bytes: &[u8]| {
        hasher.update(format!("{name} {}\n", hex(&Sha256::digest(bytes))));
    };
    field("wulex run key", b"1");
    field("ngspice", version(program)?.as_bytes());
    if let Some(kit) = &spec.kit {
        field("kit", kit.name().as_bytes());
        field("start-up", startup_digest(kit, &spec.dir)?.as_bytes());
    }
    field("data", spec.data.join("\n").as_bytes());
    field("deck", &hashed_deck(spec)?);
    Ok(Key(hex(&hasher.finalize())))
}

/// SHA-256 of the deck as the key hashes it, each included file replaced by its own hash.
pub fn deck_digest(spec: &RunSpec) -> Result<String, Failure> {
    Ok(hex(&Sha256::digest(hashed_deck(spec)?)))
}

fn hashed_deck(spec: &RunSpec) -> Result<Vec<u8>, Failure> {
    let (deck, _) = replace_includes(spec.deck.as_bytes(), &spec.dir, &mut Vec::new())?;
    Ok(deck)
}

/// The program's own `--version` output, read once per program.
pub fn version(program: &str) -> Result<String, Failure> {
    static VERSIONS: Mutex<Option<HashMap<String, String>>> = Mutex::new(None);
    if let Some(text) = lock(&VERSIONS).as_ref().and_then(|map| map.get(program)) {
        return Ok(text.clone());
    }
    let output =
        children::output(Command::new(program).arg("--version"), "ngspice").map_err(|error| {
            Failure::Start {
                program: program.to_string(),
                error,
            }
        })?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        return Err(Failure::Version {
            program: program.to_string(),
            status: output.status.code(),
        });
    }
    lock(&VERSIONS)
        .get_or_insert_with(HashMap::new)
        .insert(program.to_string(), text.clone());
    Ok(text)
}

fn lock<T>(mutex: &Mutex<T>) -> std::sync::MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|e| e.into_inner())
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().fold(String::new(), |mut text, byte| {
        write!(text, "{byte:02x}").unwrap();
        text
    })
}

// Hash of the kit's .spiceinit with the path of each `osdi` line replaced by the hash of that
// file, with $PDK_ROOT and $PDK set as the runner sets them.
fn startup_digest(kit: &Kit, run_folder: &Path) -> Result<String, Failure> {
    let path = kit.spiceinit();
    let bytes = fs::read(&path).map_err(|e| unreadable(&path, &e))?;
    let root = kit.pdk_root().display().to_string();
    let mut text = Vec::new();
    for line in bytes.split_inclusive(|byte| *byte == b'\n') {
        match osdi_target(line) {
            Some(range) => {
                let written = String::from_utf8_lossy(&line[range.clone()]);
                let expanded = unquote(&written)
                    .replace("${PDK_ROOT}", &root)
                    .replace("$PDK_ROOT", &root)
                    .replace("${PDK}", kit.name())
                    .replace("$PDK", kit.name());
                let digest = file_digest(&run_folder.join(expanded), false, &mut Vec::new())?;
                text.extend_from_slice(&line[..range.start]);
                text.extend_from_slice(digest.as_bytes());
                text.extend_from_slice(&line[range.end..]);
            }
            None => text.extend_from_slice(line),
        }
    }
    Ok(hex(&Sha256::digest(&text)))
}

// Replace the file of each `.include`, `.inc` and `.lib FILE SECTION` line by the hash of that
// file, resolved against `folder`, and list those files. A `.lib SECTION` line names no file
// and stays. `chain` holds the files that include this text, to refuse one that includes itself.
fn replace_includes(
    text: &[u8],
    folder: &Path,
    chain: &mut Vec<PathBuf>,
) -> Result<(Vec<u8>, Included), Failure> {
    let mut replaced = Vec::with_capacity(text.len());
    let mut included = Vec::new();
    for line in text.split_inclusive(|byte| *byte == b'\n') {
        let Some(range) = include_target(line) else {
            replaced.extend_from_slice(line);
            continue;
        };
        let written = String::from_utf8_lossy(&line[range.clone()]);
        let path = folder.join(unquote(&written));
        let digest = file_digest(&path, true, chain)?;
        replaced.extend_from_slice(&line[..range.start]);
        replaced.extend_from_slice(digest.as_bytes());
        replaced.extend_from_slice(&line[range.end..]);
        included.push((path, digest));
    }
    Ok((replaced, included))
}

// Files that a text includes, each with its hash.
type Included = Vec<(PathBuf, String)>;

// One hashed file, valid while its length and time and those of the files it includes hold.
#[derive(Clone)]
struct Hashed {
    stamp: (u64, SystemTime),
    digest: String,
    included: Included,
}

static HASHED: Mutex<Option<HashMap<(PathBuf, bool), Hashed>>> = Mutex::new(None);

// Hash of a file, through the process's cache, with its includes replaced when `netlist` is set.
fn file_digest(path: &Path, netlist: bool, chain: &mut Vec<PathBuf>) -> Result<String, Failure> {
    if chain.iter().any(|outer| outer == path) {
        return Err(Failure::Hash {
            path: path.to_path_buf(),
            reason: "the file includes itself".to_string(),
        });
    }
    let metadata = fs::metadata(path).map_err(|e| unreadable(path, &e))?;
    let stamp = (
        metadata.len(),
        metadata.modified().map_err(|e| unreadable(path, &e))?,
    );
    let cache_key = (path.to_path_buf(), netlist);

    // the cached hash, when neither the file nor one that it includes has changed
    let cached = lock(&HASHED)
        .as_ref()
        .and_then(|map| map.get(&cache_key).cloned());
    if let Some(hashed) = cached.filter(|hashed| hashed.stamp == stamp) {
        chain.push(path.to_path_buf());
        let mut unchanged = true;
        for (inner, digest) in &hashed.included {
            if &file_digest(inner, true, chain)? != digest {
                unchanged = false;
                break;
            }
        }
        chain.pop();
        if unchanged {
            return Ok(hashed.digest);
        }
    }

    // hash it again
    let bytes = fs::read(path).map_err(|e| unreadable(path, &e))?;
    let (text, included) = if netlist {
        let folder = path.parent().unwrap_or(Path::new("."));
        chain.push(path.to_path_buf());
        let replaced = replace_includes(&bytes, folder, chain);
        chain.pop();
        replaced?
    } else {
        (bytes, Vec::new())
    };
    let digest = hex(&Sha256::digest(&text));
    lock(&HASHED).get_or_insert_with(HashMap::new).insert(
        cache_key,
        Hashed {
            stamp,
            digest: digest.clone(),
            included,
        },
    );
    Ok(digest)
}

fn unreadable(path: &Path, error: &io::Error) -> Failure {
    Failure::Hash {
        path: path.to_path_buf(),
        reason: error.to_string(),
    }
}

// Byte range of the file of an include line: the first word after `.include` or `.inc`, or
// after `.lib` when a section follows it. A quoted file spans to its closing quote.
fn include_target(line: &[u8]) -> Option<Range<usize>> {
    let words = words(line);
    let (first, rest) = words.split_first()?;
    let keyword = line[first.clone()].to_ascii_lowercase();
    let include = keyword.len() >= 4 && b".include".starts_with(&keyword);
    match rest {
        [file, ..] if include => Some(file.clone()),
        [file, _section, ..] if keyword == b".lib" => Some(file.clone()),
        _ => None,
    }
}

// Byte range of the file of an `osdi` line of a start-up file.
fn osdi_target(line: &[u8]) -> Option<Range<usize>> {
    let words = words(line);
    match &words[..] {
        [command, file, ..] if line[command.clone()].eq_ignore_ascii_case(b"osdi") => {
            Some(file.clone())
        }
        _ => None,
    }
}

// Words of a line up to a `;` or ` $ ` comment, a quoted word being one.
fn words(line: &[u8]) -> Vec<Range<usize>> {
    let mut words = Vec::new();
    let mut index = 0;
    while index < line.len() {
        if line[index].is_ascii_whitespace() {
            index += 1;
            continue;
        }
        let start = index;
        let quote = line[index];
        if quote == b'"' || quote == b'\'' {
            index += 1;
            while index < line.len() && line[index] != quote && line[index] != b'\n' {
                index += 1;
            }
            index = (index + 1).min(line.len());
        } else {
            let lone_dollar = quote == b'$'
                && line
                    .get(index + 1)
                    .is_none_or(|next| next.is_ascii_whitespace());
            if (quote == b';' || lone_dollar) && !words.is_empty() {
                break;
            }
            while index < line.len() && !line[index].is_ascii_whitespace() {
                index += 1;
            }
        }
        words.push(start..index);
    }
    words
}

fn unquote(word: &str) -> &str {
    for quote in ['"', '\''] {
        if let Some(inner) = word.strip_prefix(quote).and_then(|w| w.strip_suffix(quote)) {
            return inner;
        }
    }
    word
}

#[cfg(test)]
mod tests {
    use super::*;

    fn target(line: &str) -> Option<&str> {
        include_target(line.as_bytes()).map(|range| &line[range])
    }

    #[test]
    fn include_lines_name_their_file() {
        assert_eq!(
            target(".include /a/header.spice\n"),
            Some("/a/header.spice")
        );
        assert_eq!(
            target("  .INCLUDE \"diodes.lib\"   \n"),
            Some("\"diodes.lib\"")
        );
        assert_eq!(target("\t.inc models.lib\r\n"), Some("models.lib"));
        assert_eq!(target(".incl 'a b.lib'\n"), Some("'a b.lib'"));
        assert_eq!(
            target(".LIB cornerMOSlv.lib mos_tt\n"),
            Some("cornerMOSlv.lib")
        );
        assert_eq!(
            target(".lib /m/corner.lib mos_ss ; slow\n"),
            Some("/m/corner.lib")
        );
    }

    #[test]
    fn other_lines_name_no_file() {
        for line in [
            ".LIB mos_tt\n",
            ".lib mos_tt $ typical\n",
            ".ENDL mos_tt\n",
            ".in x\n",
            ".includes x\n",
            "* .include commented.lib\n",
            "Xinclude a b .include\n",
            ".include\n",
            "\n",
        ] {
            assert_eq!(target(line), None, "{line:?}");
        }
    }

    #[test]
    fn osdi_lines_name_their_file() {
        let line = "osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n";
        let range = osdi_target(line.as_bytes()).unwrap();
        assert_eq!(
            unquote(&line[range]),
            "$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi"
        );
        assert_eq!(osdi_target(b"*osdi 'x.osdi'\n"), None);
        assert_eq!(osdi_target(b"setcs sourcepath = ( $sourcepath )\n"), None);
    }

    #[test]
    fn tallies_subtract() {
        let earlier = Tally { reused: 2, ran: 5 };
        let later = Tally { reused: 63, ran: 5 };
        assert_eq!(later.since(earlier).to_string(), "reused 61 runs, ran 0");
        assert_eq!(
            Tally { reused: 1, ran: 2 }.to_string(),
            "reused 1 run, ran 2"
        );
    }

    #[test]
    fn hex_digits() {
        assert_eq!(hex(&[0x00, 0x0f, 0xa5, 0xff]), "000fa5ff");
    }
}
