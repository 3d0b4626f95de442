// Link libngspice

use std::env;

fn main() {
    // Take the library folder from NGSPICE_LIB_DIR, else the default install prefix
    let folder = env::var("NGSPICE_LIB_DIR").unwrap_or_else(|_| "/usr/local/lib".to_string());
    println!("cargo:rerun-if-env-changed=NGSPICE_LIB_DIR");
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rustc-link-search=native={}", folder);
    println!("cargo:rustc-link-lib=dylib=ngspice");

    // Record the folder in the binaries, so neither the worker nor the tests need LD_LIBRARY_PATH
    println!("cargo:rustc-link-arg=-Wl,-rpath,{}", folder);
}
