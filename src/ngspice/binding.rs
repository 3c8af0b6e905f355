// ---------------------------------------------------------------------------
// binding.rs
// libngspice shared API, opened at run time
// ---------------------------------------------------------------------------

use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::sync::atomic::{AtomicBool, AtomicI32, Ordering};
use std::sync::Mutex;

use crate::error::Result;
use crate::fail;

// ---- sharedspice.h ---------------------------------------------------------

#[repr(C)]
#[derive(Clone, Copy)]
pub struct NgComplex {
    pub real: f64,
    pub imag: f64,
}

#[repr(C)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: i16,
    pub real_data: *mut f64,
    pub complex_data: *mut NgComplex,
    pub length: c_int,
}

#[repr(C)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

#[repr(C)]
pub struct VecValuesAll {
    pub count: c_int,
    pub index: c_int,
    pub values: *mut *mut VecValues,
}

#[repr(C)]
pub struct VecInfo {
    pub number: c_int,
    pub name: *mut c_char,
    pub is_real: bool,
    pub vector: *mut c_void,
    pub scale: *mut c_void,
}

#[repr(C)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub count: c_int,
    pub vectors: *mut *mut VecInfo,
}

type SendChar = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
type BgThreadRunning = extern "C" fn(bool, c_int, *mut c_void) -> c_int;

type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*mut c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;
type CurPlotFn = unsafe extern "C" fn() -> *mut c_char;

// ---- Callback state --------------------------------------------------------

// libngspice keeps one global simulator, so the callbacks write to process
// globals; a worker process holds exactly one session.
static OUTPUT: Mutex<Vec<String>> = Mutex::new(Vec::new());
static EXITED: AtomicBool = AtomicBool::new(false);
static EXIT_STATUS: AtomicI32 = AtomicI32::new(0);
static BACKGROUND: AtomicBool = AtomicBool::new(false);
static POINTS: AtomicI32 = AtomicI32::new(0);
static STARTED_PLOTS: AtomicI32 = AtomicI32::new(0);

fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    unsafe { CStr::from_ptr(pointer) }.to_string_lossy().into_owned()
}

extern "C" fn on_char(line: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = text(line);
    if let Ok(mut output) = OUTPUT.lock() {
        output.push(line);
    }
    0
}

extern "C" fn on_status(_status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, _quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    EXIT_STATUS.store(status, Ordering::SeqCst);
    EXITED.store(true, Ordering::SeqCst);
    0
}

extern "C" fn on_data(_values: *mut VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    POINTS.fetch_add(1, Ordering::Relaxed);
    0
}

extern "C" fn on_init_data(_info: *mut VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    STARTED_PLOTS.fetch_add(1, Ordering::Relaxed);
    POINTS.store(0, Ordering::Relaxed);
    0
}

extern "C" fn on_background(running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    BACKGROUND.store(running, Ordering::SeqCst);
    0
}

// ---- Library ---------------------------------------------------------------

pub struct Ngspice {
    _library: libloading::Library,
    command: CommandFn,
    vector_info: VecInfoFn,
    current_plot: CurPlotFn,
}

/// A vector copied out of ngspice.
#[derive(Clone, Debug, PartialEq)]
pub enum Values {
    Real(Vec<f64>),
    Complex(Vec<(f64, f64)>),
}

impl Ngspice {
    /// Opens libngspice (RUNWAY_NGSPICE_LIBRARY, else the loader's search
    /// path) and registers every callback.
    pub fn open() -> Result<Ngspice> {
        let names: Vec<String> = match std::env::var("RUNWAY_NGSPICE_LIBRARY") {
            Ok(path) => vec![path],
            Err(_) => vec!["libngspice.so.0".into(), "libngspice.so".into()],
        };
        let mut last = String::new();
        for name in &names {
            match unsafe { libloading::Library::new(name) } {
                Ok(library) => return Self::bind(library),
                Err(e) => last = format!("{name}: {e}"),
            }
        }
        Err(fail!("cannot open libngspice ({last})"))
    }

    fn bind(library: libloading::Library) -> Result<Ngspice> {
        let symbol_error = |e: libloading::Error| fail!("libngspice lacks a symbol: {e}");
        unsafe {
            let init: InitFn = *library.get::<InitFn>(b"ngSpice_Init\0").map_err(symbol_error)?;
            let command: CommandFn = *library.get::<CommandFn>(b"ngSpice_Command\0").map_err(symbol_error)?;
            let vector_info: VecInfoFn = *library.get::<VecInfoFn>(b"ngGet_Vec_Info\0").map_err(symbol_error)?;
            let current_plot: CurPlotFn = *library.get::<CurPlotFn>(b"ngSpice_CurPlot\0").map_err(symbol_error)?;
            let status = init(
                Some(on_char),
                Some(on_status),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_background),
                std::ptr::null_mut(),
            );
            if status != 0 {
                return Err(fail!("ngSpice_Init returned {status}"));
            }
            Ok(Ngspice { _library: library, command, vector_info, current_plot })
        }
    }

    /// Sends one control line; output lines are gathered by `take_output`.
    pub fn command(&self, line: &str) -> Result<()> {
        if EXITED.load(Ordering::SeqCst) {
            return Err(fail!("ngspice has exited (status {})", EXIT_STATUS.load(Ordering::SeqCst)));
        }
        let c_line = CString::new(line).map_err(|_| fail!("control line holds a NUL: {line}"))?;
        let status = unsafe { (self.command)(c_line.as_ptr() as *mut c_char) };
        if EXITED.load(Ordering::SeqCst) {
            return Err(fail!("ngspice exited during '{line}' (status {})", EXIT_STATUS.load(Ordering::SeqCst)));
        }
        if status != 0 {
            return Err(fail!("ngspice refused '{line}' (status {status})"));
        }
        Ok(())
    }

    pub fn take_output(&self) -> Vec<String> {
        match OUTPUT.lock() {
            Ok(mut output) => std::mem::take(&mut *output),
            Err(_) => vec!["stderr Error: ngspice output buffer poisoned".into()],
        }
    }

    pub fn current_plot(&self) -> String {
        text(unsafe { (self.current_plot)() })
    }

    /// Copies a vector of the current plot, by any name ngspice accepts.
    pub fn vector(&self, name: &str) -> Result<Values> {
        let c_name = CString::new(name).map_err(|_| fail!("vector name holds a NUL: {name}"))?;
        let info = unsafe { (self.vector_info)(c_name.as_ptr() as *mut c_char) };
        if info.is_null() {
            return Err(fail!("no vector {name} in plot {}", self.current_plot()));
        }
        let info = unsafe { &*info };
        let length = usize::try_from(info.length).map_err(|_| fail!("vector {name} has length {}", info.length))?;
        if !info.real_data.is_null() {
            let data = unsafe { std::slice::from_raw_parts(info.real_data, length) };
            Ok(Values::Real(data.to_vec()))
        } else if !info.complex_data.is_null() {
            let data = unsafe { std::slice::from_raw_parts(info.complex_data, length) };
            Ok(Values::Complex(data.iter().map(|c| (c.real, c.imag)).collect()))
        } else {
            Err(fail!("vector {name} holds no data"))
        }
    }

    /// Points sent through SendData since the last plot began.
    pub fn points_sent(&self) -> i32 {
        POINTS.load(Ordering::Relaxed)
    }

    pub fn background_running(&self) -> bool {
        BACKGROUND.load(Ordering::SeqCst)
    }
}
