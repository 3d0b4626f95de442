// libngspice shared API

use std::os::raw::{c_char, c_int, c_short, c_void};

#[repr(C)]
#[derive(Debug, Clone, Copy)]
pub struct NgComplex {
    pub cx_real: f64,
    pub cx_imag: f64,
}

/// `vector_info`: a view of one vector inside ngspice, valid until the plot is destroyed.
#[repr(C)]
#[derive(Debug)]
pub struct VectorInfo {
    pub v_name: *mut c_char,
    pub v_type: c_int,
    pub v_flags: c_short,
    pub v_realdata: *mut f64,
    pub v_compdata: *mut NgComplex,
    pub v_length: c_int,
}

/// `vecvalues`: one vector's value at the current time point. The header's
/// `NG_BOOL` is C `bool`, which has the layout of Rust `bool`.
#[repr(C)]
#[derive(Debug)]
pub struct VecValues {
    pub name: *mut c_char,
    pub creal: f64,
    pub cimag: f64,
    pub is_scale: bool,
    pub is_complex: bool,
}

/// `vecvaluesall`: every vector's value at one accepted time point.
#[repr(C)]
#[derive(Debug)]
pub struct VecValuesAll {
    pub veccount: c_int,
    pub vecindex: c_int,
    pub vecsa: *mut *mut VecValues,
}

/// `vecinfo`: one vector of the plot that is about to be filled.
#[repr(C)]
#[derive(Debug)]
pub struct VecInfo {
    pub number: c_int,
    pub vecname: *mut c_char,
    pub is_real: bool,
    pub pdvec: *mut c_void,
    pub pdvecscale: *mut c_void,
}

/// `vecinfoall`: the plot that is about to be filled.
#[repr(C)]
#[derive(Debug)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub r#type: *mut c_char,
    pub veccount: c_int,
    pub vecs: *mut *mut VecInfo,
}

// Callbacks
pub type SendChar = unsafe extern "C" fn(text: *mut c_char, ident: c_int, user: *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(status: *mut c_char, ident: c_int, user: *mut c_void) -> c_int;
pub type ControlledExit =
    unsafe extern "C" fn(status: c_int, immediate: bool, quit: bool, ident: c_int, user: *mut c_void) -> c_int;
pub type SendData =
    unsafe extern "C" fn(values: *mut VecValuesAll, count: c_int, ident: c_int, user: *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(info: *mut VecInfoAll, ident: c_int, user: *mut c_void) -> c_int;

/// Called with `false` when the background thread starts and `true` when it has ended,
/// the reverse of what the header's comment says.
pub type BGThreadRunning = unsafe extern "C" fn(ended: bool, ident: c_int, user: *mut c_void) -> c_int;

// Functions
unsafe extern "C" {
    pub fn ngSpice_Init(
        printfcn: Option<SendChar>,
        statfcn: Option<SendStat>,
        ngexit: Option<ControlledExit>,
        sdata: Option<SendData>,
        sinitdata: Option<SendInitData>,
        bgtrun: Option<BGThreadRunning>,
        user: *mut c_void,
    ) -> c_int;
    pub fn ngSpice_Command(command: *mut c_char) -> c_int;
    pub fn ngGet_Vec_Info(name: *mut c_char) -> *mut VectorInfo;
    pub fn ngSpice_Circ(lines: *mut *mut c_char) -> c_int;
    pub fn ngSpice_CurPlot() -> *mut c_char;
    pub fn ngSpice_AllPlots() -> *mut *mut c_char;
    pub fn ngSpice_AllVecs(plot: *mut c_char) -> *mut *mut c_char;
    pub fn ngSpice_running() -> bool;
}
