// ngspice output lines

/// Strip the stream tag that libngspice puts in front of every line it prints.
pub fn strip_stream(line: &str) -> &str {
    line.strip_prefix("stdout ")
        .or_else(|| line.strip_prefix("stderr "))
        .or_else(|| line.strip_prefix("stdout"))
        .or_else(|| line.strip_prefix("stderr"))
        .unwrap_or(line)
}

/// True for a line that reports a failed command, load, analysis or measure.
///
/// Warnings and notes are not errors. ngspice prints several of them (a gmin
/// stepping failure that source stepping recovers from, a vector that `print`
/// cannot find) on the way to a good result.
pub fn is_error(line: &str) -> bool {
    let text = strip_stream(line).trim().to_lowercase();

    // Lines that begin with the word error
    if text.starts_with("error") {
        return true;
    }

    // Failed commands and measures
    if text.starts_with("command '") && text.contains("' failed") {
        return true;
    }
    if text.ends_with("failed!") {
        return true;
    }

    // Aborted or refused analyses, unknown commands and netlist lines that were skipped
    const PHRASES: [&str; 9] = [
        "fatal error",
        "simulation(s) aborted",
        "interrupted due to error",
        "timestep too small",
        "no such command available",
        "cannot execute",
        "unable to find definition of model",
        "can't find model",
        "line, ignored",
    ];
    PHRASES.iter().any(|phrase| text.contains(phrase))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_lines_seen_from_ngspice_45() {
        println!("output: lines printed by ngspice 45 on a failure are errors");
        let lines = [
            "stderr Error: unknown subckt: x1 out 0 nosuchsub",
            "stderr Error: no such device or model name vnone",
            "stderr Error: TSTOP is invalid, must be greater than zero.",
            "stderr Error: vector v(nosuch) not found!",
            "stderr Error on line 4 or its substitute:",
            "stderr ERROR: something in capitals",
            "stderr Command 'source' failed:",
            "stdout tran simulation(s) aborted",
            "stderr     Simulation interrupted due to error!",
            "stderr doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"y\"",
            "stderr frobnicate: no such command available in ngspice",
            "stderr Warning: cannot execute \"tran 1p 1n\", type \"bg_halt\" first",
            "stderr Unable to find definition of model nosuchmodel",
            "stdout  .meas tran tbad when v(y)=0.9 rise=3 failed!",
            "stderr Fatal error: out of memory",
            "stderr Warning: 'r1 a' is not a valid resistor instance line, ignored!",
        ];
        for line in lines {
            assert!(is_error(line), "{}", line);
        }
    }

    #[test]
    fn ordinary_lines_are_not_errors() {
        println!("output: notes, warnings and results are not errors");
        let lines = [
            "stdout ******",
            "stdout ** ngspice-45 shared library",
            "stdout Note: Compatibility modes selected: hs a",
            "stdout Circuit: * inverter test",
            "stdout option SCALE: Scale is set to 1e-06 for instance and model parameters",
            "stdout Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "stdout No. of Data Rows : 1014",
            "stdout Background thread stopped with timeout = 0",
            "stderr Warning: gmin stepping failed",
            "stderr Warning from checkvalid: vector tgood is not available or has zero length.",
            "stdout tgood               =   1.57982e-10",
            "stdout vin#branch                                   0",
            "",
            "stderr",
        ];
        for line in lines {
            assert!(!is_error(line), "{}", line);
        }
    }

    #[test]
    fn stream_tags_are_removed() {
        println!("output: stream tags are stripped once");
        assert_eq!(strip_stream("stdout Circuit: x"), "Circuit: x");
        assert_eq!(strip_stream("stderr Error: y"), "Error: y");
        assert_eq!(strip_stream("stderr"), "");
        assert_eq!(strip_stream("plain line"), "plain line");
    }
}
