// ngspice shared library

pub mod ffi;
pub mod output;

use crate::measure::Waveforms;
use std::ffi::{CStr, CString};
use std::fmt;
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::sync::{Condvar, Mutex, MutexGuard, OnceLock};
use std::time::{Duration, Instant};

/// Output lines kept between two takes; a runaway of warnings cannot grow past it.
const KEPT_LINES: usize = 20_000;

/// Time that a halted run is given to end before the session is given up.
const HALT_GRACE: Duration = Duration::from_secs(10);

/// Settings sent once per session. The kit's own ngspice start-up file asks for
/// the `hsa` compatibility mode and no model check, so they are set here too.
const SETTINGS: [&str; 3] = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"];

// Callback state

struct State {
    lines: Vec<String>,
    dropped: usize,
    errors: Vec<String>,
    circuit_read: bool,
    running: bool,
    points: usize,
    limit: usize,
    exit: Option<c_int>,
}

struct Shared {
    state: Mutex<State>,
    changed: Condvar,
}

static SHARED: Shared = Shared {
    state: Mutex::new(State {
        lines: Vec::new(),
        dropped: 0,
        errors: Vec::new(),
        circuit_read: false,
        running: false,
        points: 0,
        limit: 0,
        exit: None,
    }),
    changed: Condvar::new(),
};

/// Held by the one session of the process; ngspice keeps all its state in globals.
static OWNER: Mutex<()> = Mutex::new(());

static INITIALISED: OnceLock<Result<(), String>> = OnceLock::new();

fn state() -> MutexGuard<'static, State> {
    SHARED.state.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

unsafe extern "C" fn send_char(text: *mut c_char, _ident: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
    let mut state = state();
    let text = output::strip_stream(&line);
    if output::is_error(text) {
        state.errors.push(text.trim().to_string());
    }
    if text.starts_with("Circuit:") {
        state.circuit_read = true;
    }
    if state.lines.len() < KEPT_LINES {
        state.lines.push(line);
    } else {
        state.dropped += 1;
    }
    0
}

unsafe extern "C" fn send_stat(_status: *mut c_char, _ident: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn controlled_exit(status: c_int, _immediate: bool, _quit: bool, _ident: c_int, _user: *mut c_void) -> c_int {
    let mut state = state();
    state.exit = Some(status);
    state.errors.push(format!("ngspice asked to exit with status {}", status));
    SHARED.changed.notify_all();
    0
}

unsafe extern "C" fn send_data(_values: *mut ffi::VecValuesAll, _count: c_int, _ident: c_int, _user: *mut c_void) -> c_int {
    let mut state = state();
    state.points += 1;

    // Wake the main thread once, at the first point past the limit
    if state.points == state.limit + 1 {
        SHARED.changed.notify_all();
    }
    0
}

unsafe extern "C" fn send_init_data(_info: *mut ffi::VecInfoAll, _ident: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn background_thread(ended: bool, _ident: c_int, _user: *mut c_void) -> c_int {
    let mut state = state();
    state.running = !ended;
    if ended {
        SHARED.changed.notify_all();
    }
    0
}

fn initialise() -> Result<(), String> {
    INITIALISED
        .get_or_init(|| {
            let status = unsafe {
                ffi::ngSpice_Init(
                    Some(send_char),
                    Some(send_stat),
                    Some(controlled_exit),
                    Some(send_data),
                    Some(send_init_data),
                    Some(background_thread),
                    std::ptr::null_mut(),
                )
            };
            if status == 0 { Ok(()) } else { Err(format!("ngSpice_Init returned {}", status)) }
        })
        .clone()
}

/// Accepted points and time of a finished transient.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transient {
    pub points: usize,
    pub seconds: f64,
}

/// A transient that failed, with what it had done by then.
#[derive(Debug, Clone, PartialEq)]
pub struct RunError {
    pub message: String,
    pub points: usize,
    pub seconds: f64,
}

impl fmt::Display for RunError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(&self.message)
    }
}

/// The process's ngspice: one loaded deck, runs in the background thread.
pub struct Session {
    _owner: MutexGuard<'static, ()>,
    deck: Option<PathBuf>,
    circuit: bool,
    loads: usize,
    broken: Option<String>,
}

impl Session {
    /// Start ngspice (once per process) and take the session, waiting for any other one to end.
    pub fn start() -> Result<Session, String> {
        let owner = OWNER.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        initialise()?;

        // Refuse an ngspice that has given up, since only a new process recovers it
        if let Some(status) = state().exit {
            return Err(format!("ngspice asked to exit with status {} earlier in this process", status));
        }
        take_errors();
        let mut session = Session { _owner: owner, deck: None, circuit: false, loads: 0, broken: None };
        for setting in SETTINGS {
            session.command(setting)?;
        }
        session.command("destroy all")?;
        Ok(session)
    }

    pub fn loads(&self) -> usize {
        self.loads
    }

    pub fn deck(&self) -> Option<&Path> {
        self.deck.as_deref()
    }

    /// The reason the session can no longer be used, if it cannot.
    pub fn broken(&self) -> Option<&str> {
        self.broken.as_deref()
    }

    /// Send one command and fail on any error line it prints.
    pub fn command(&mut self, text: &str) -> Result<(), String> {
        self.usable()?;
        if text.contains('\n') || text.contains('\0') {
            return Err(format!("command {:?} spans more than one line", text));
        }
        check_pwl(text)?;
        if unsafe { ffi::ngSpice_running() } {
            return Err(format!("cannot send {:?}: a run is still going", text));
        }
        take_errors();
        let line = CString::new(text).map_err(|error| error.to_string())?;
        let status = unsafe { ffi::ngSpice_Command(line.as_ptr() as *mut c_char) };
        let errors = take_errors();
        self.check_exit()?;
        if !errors.is_empty() {
            return Err(format!("{}: {}", text, errors.join(" / ")));
        }
        if status != 0 {
            return Err(format!("{}: ngspice returned {}", text, status));
        }
        Ok(())
    }

    /// Load a deck from its file. Any deck loaded before is removed first.
    pub fn load(&mut self, deck: &Path) -> Result<(), String> {
        self.usable()?;
        let metadata = std::fs::metadata(deck).map_err(|error| format!("deck {}: {}", deck.display(), error))?;
        if !metadata.is_file() {
            return Err(format!("deck {} is not a file", deck.display()));
        }
        let text = deck.to_str().ok_or_else(|| format!("deck {} is not valid UTF-8", deck.display()))?;
        if text.chars().any(|character| character.is_whitespace() || character == '"') {
            return Err(format!("deck path {:?} holds a space or a quote, which ngspice splits", text));
        }

        // Remove the previous circuit so that memory stays bounded
        self.deck = None;
        if self.circuit {
            self.command("destroy all")?;
            self.command("remcirc")?;
            self.circuit = false;
        }

        // Source the file, so that its includes are found beside it
        self.loads += 1;
        state().circuit_read = false;
        let sourced = self.command(&format!("source {}", text));
        self.circuit = state().circuit_read;
        sourced?;
        if !self.circuit {
            return Err(format!("ngspice read no circuit from deck {}", deck.display()));
        }
        self.deck = Some(deck.to_path_buf());
        Ok(())
    }

    /// Run a transient in the background thread. It fails on an error line, past
    /// `max_points` accepted points or after `timeout`.
    pub fn transient(&mut self, step: f64, stop: f64, max_points: usize, timeout: Duration) -> Result<Transient, RunError> {
        if !(step.is_finite() && stop.is_finite() && step > 0.0 && stop > step) {
            return Err(RunError { message: format!("step {:e} and stop {:e} do not make a transient", step, stop), points: 0, seconds: 0.0 });
        }
        self.analyse(&format!("tran {:e} {:e}", step, stop), max_points, timeout)
    }

    /// Solve the DC operating point in the background thread, with the same
    /// failure rules as a transient.
    pub fn operating_point(&mut self, timeout: Duration) -> Result<Transient, RunError> {
        self.analyse("op", 1_000, timeout)
    }

    fn analyse(&mut self, analysis: &str, max_points: usize, timeout: Duration) -> Result<Transient, RunError> {
        let refuse = |message: String| RunError { message, points: 0, seconds: 0.0 };
        self.usable().map_err(refuse)?;
        if self.deck.is_none() {
            return Err(refuse("no deck is loaded".into()));
        }
        if max_points == 0 {
            return Err(refuse("the point limit is zero".into()));
        }
        if unsafe { ffi::ngSpice_running() } {
            return Err(refuse("a run is still going".into()));
        }

        // Arm the point counter
        take_errors();
        {
            let mut state = state();
            state.points = 0;
            state.limit = max_points;
            state.running = true;
        }

        // Start the analysis in the background thread
        let started = Instant::now();
        let command = CString::new(format!("bg_{}", analysis)).map_err(|error| refuse(error.to_string()))?;
        unsafe { ffi::ngSpice_Command(command.as_ptr() as *mut c_char) };

        // Wait for the end, the point limit or the time-out
        let mut halted: Option<(String, Instant)> = None;
        let mut state = state();
        loop {
            if !state.running || state.exit.is_some() {
                break;
            }
            let Some((reason, halted_at)) = &halted else {
                let elapsed = started.elapsed();
                let reason = if state.points > state.limit {
                    Some(format!("halted past the limit of {} accepted points", state.limit))
                } else if elapsed >= timeout {
                    Some(format!("halted after {:.3} s, the run did not end", elapsed.as_secs_f64()))
                } else {
                    None
                };
                if let Some(reason) = reason {
                    drop(state);
                    halt();
                    halted = Some((reason, Instant::now()));
                    state = self::state();
                    continue;
                }
                let wait = timeout - elapsed;
                state = SHARED.changed.wait_timeout(state, wait).unwrap_or_else(|poisoned| poisoned.into_inner()).0;
                continue;
            };

            // Give up on a background thread that ignores the halt
            let waited = halted_at.elapsed();
            if waited >= HALT_GRACE {
                let points = state.points;
                drop(state);
                let message = format!("{}, and the background thread did not stop", reason);
                self.broken = Some(message.clone());
                return Err(RunError { message, points, seconds: started.elapsed().as_secs_f64() });
            }
            let wait = HALT_GRACE - waited;
            state = SHARED.changed.wait_timeout(state, wait).unwrap_or_else(|poisoned| poisoned.into_inner()).0;
        }
        let points = state.points;
        let exit = state.exit;
        drop(state);
        let seconds = started.elapsed().as_secs_f64();
        let errors = take_errors();

        // Judge the run
        let failure = if let Some(status) = exit {
            let message = format!("ngspice asked to exit with status {}", status);
            self.broken = Some(message.clone());
            Some(message)
        } else if let Some((reason, _)) = halted {
            Some(format!("{} ({} points)", reason, points))
        } else if points > max_points {
            // The run ended before the main thread could halt it
            Some(format!("ran past the limit of {} accepted points ({} points)", max_points, points))
        } else if !errors.is_empty() {
            Some(errors.join(" / "))
        } else {
            None
        };
        match failure {
            Some(message) => Err(RunError { message, points, seconds }),
            None => Ok(Transient { points, seconds }),
        }
    }

    /// Copy the time axis and the named vectors of the current plot, keyed by lower-case name.
    pub fn waveforms(&mut self, names: &[String]) -> Result<Waveforms, String> {
        self.read_plot("tran", names)
    }

    /// The named vectors of an operating point, each one value, at time 0.
    pub fn point(&mut self, names: &[String]) -> Result<Waveforms, String> {
        self.read_plot("op", names)
    }

    fn read_plot(&mut self, kind: &str, names: &[String]) -> Result<Waveforms, String> {
        self.usable()?;
        take_errors();

        // Read only from a plot of the analysis asked for
        let plot = current_plot();
        if !plot.starts_with(kind) {
            let analysis = if kind == "op" { "an operating point" } else { "a transient" };
            return Err(format!("the current plot is {:?}, not {}", plot, analysis));
        }

        let time = if kind == "op" { vec![0.0] } else { vector("time")? };
        let mut waves = Waveforms { time, ..Waveforms::default() };
        for name in names {
            if let std::collections::hash_map::Entry::Vacant(entry) = waves.vectors.entry(name.to_lowercase()) {
                let values = vector(entry.key())?;
                entry.insert(values);
            }
        }
        take_errors();
        Ok(waves)
    }

    /// Destroy every result plot and give the number of plots left (the constants plot).
    pub fn clear(&mut self) -> Result<usize, String> {
        self.command("destroy all")?;
        Ok(plots().len())
    }

    /// Output lines printed since the last take, with their stream tags.
    pub fn take_output(&mut self) -> Vec<String> {
        let mut state = state();
        let mut lines = std::mem::take(&mut state.lines);
        if state.dropped > 0 {
            lines.push(format!("({} more lines were dropped)", state.dropped));
            state.dropped = 0;
        }
        lines
    }

    fn usable(&self) -> Result<(), String> {
        match &self.broken {
            Some(reason) => Err(format!("the ngspice session is unusable: {}", reason)),
            None => Ok(()),
        }
    }

    fn check_exit(&mut self) -> Result<(), String> {
        if let Some(status) = state().exit {
            let message = format!("ngspice asked to exit with status {}", status);
            self.broken = Some(message.clone());
            return Err(message);
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if self.broken.is_some() {
            return;
        }
        if unsafe { ffi::ngSpice_running() } {
            halt();
        }
        let _ = self.command("destroy all");
        if self.circuit {
            let _ = self.command("remcirc");
        }
        take_errors();
        self.take_output();
    }
}

/// Names of the plots that ngspice holds.
pub fn plots() -> Vec<String> {
    let mut names = Vec::new();
    unsafe {
        let list = ffi::ngSpice_AllPlots();
        if list.is_null() {
            return names;
        }
        let mut index = 0;
        while !(*list.add(index)).is_null() {
            names.push(CStr::from_ptr(*list.add(index)).to_string_lossy().into_owned());
            index += 1;
        }
    }
    names
}

/// Refuse an `alter` of PWL points unless it gives whole time and value pairs.
/// ngspice 45 takes an odd count without a word and reads the last time as a level.
pub fn check_pwl(command: &str) -> Result<(), String> {
    let text = command.trim().to_lowercase();
    let Some((target, value)) = text.split_once('=') else {
        return Ok(());
    };
    let target = target.trim();
    let names_pwl = target.ends_with("[pwl]") || target.split_whitespace().last() == Some("pwl");
    if !target.starts_with("alter") || !names_pwl {
        return Ok(());
    }
    let Some(list) = value.trim().strip_prefix('[').and_then(|rest| rest.strip_suffix(']')) else {
        return Err(format!("{}: the PWL points are not a bracketed list", command));
    };
    let values = list.split_whitespace().count();
    if values == 0 || values % 2 == 1 {
        return Err(format!("{}: {} PWL values do not make time and value pairs", command, values));
    }
    Ok(())
}

fn current_plot() -> String {
    let name = unsafe { ffi::ngSpice_CurPlot() };
    if name.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(name) }.to_string_lossy().into_owned()
}

fn take_errors() -> Vec<String> {
    std::mem::take(&mut state().errors)
}

fn halt() {
    let command = CString::new("bg_halt").unwrap();
    unsafe { ffi::ngSpice_Command(command.as_ptr() as *mut c_char) };
}

fn vector(name: &str) -> Result<Vec<f64>, String> {
    let text = CString::new(name).map_err(|error| error.to_string())?;
    unsafe {
        let info = ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char);
        if info.is_null() {
            return Err(format!("no vector {} in the transient", name));
        }
        let info = &*info;
        if info.v_realdata.is_null() || info.v_length < 0 {
            return Err(format!("vector {} holds no real data", name));
        }
        Ok(std::slice::from_raw_parts(info.v_realdata, info.v_length as usize).to_vec())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pwl_alters_need_whole_pairs() {
        println!("session: PWL alters with pairs pass, odd counts and bare values fail");
        for good in [
            "alter @vin[pwl] = [ 0 0 1n 0 1.1n 1.8 ]",
            "alter vin pwl = [ 0 1.8 1n 1.8 ]",
            "ALTER @VCLK[PWL] = [0 0 1e-9 1.8]",
            "alter @vpwl_source[dc] = 1",
            "alter @m1[w] = 1u",
            "set num_threads=1",
        ] {
            assert!(check_pwl(good).is_ok(), "{}", good);
        }
        for bad in [
            "alter @vin[pwl] = [ 0 0 1n ]",
            "alter vin pwl = [ ]",
            "alter @vin[pwl] = 3",
            "alter @vin[pwl] = [ 0 0 1n 1.8",
        ] {
            assert!(check_pwl(bad).is_err(), "{}", bad);
        }
    }
}
