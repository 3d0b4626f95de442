// ngspice session tests

use crate::common::*;
use std::fs;
use std::time::Duration;
use uxar::cell::Edge;
use uxar::measure::{self, crossing};
use uxar::ngspice::Session;

const TIMEOUT: Duration = Duration::from_secs(60);

#[test]
fn point_limit_and_time_out() {
    let folder = scratch("session_limits");
    let deck = kit_deck("inverter.spice", &folder);
    let mut session = Session::start().unwrap();

    println!("session: loading the inverter testbench");
    session.load(&deck).unwrap();
    assert_eq!(session.loads(), 1);

    // Find the points that the run needs
    let needed = session.transient(1e-12, 1e-9, 100_000, TIMEOUT).unwrap().points;
    println!("session: a 1 ns run takes {} points", needed);
    assert!(needed > 500, "{}", needed);
    assert_eq!(session.clear(), Ok(1));

    println!("session: limit {} fails", needed - 1);
    let under = session.transient(1e-12, 1e-9, needed - 1, TIMEOUT).unwrap_err();
    println!("  {}", under);
    assert!(under.message.contains("limit"), "{}", under);
    assert!(under.points >= needed, "{} points", under.points);
    assert_eq!(session.clear(), Ok(1));

    for limit in [needed, needed + 1] {
        println!("session: limit {} passes", limit);
        let run = session.transient(1e-12, 1e-9, limit, TIMEOUT).unwrap();
        assert_eq!(run.points, needed);
        let waves = session.waveforms(&["v(y)".to_string()]).unwrap();
        assert_eq!(waves.time.len(), needed);
        assert_eq!(session.clear(), Ok(1));
    }

    println!("session: a run given 1 ms fails as one that did not end");
    let late = session.transient(1e-12, 1e-9, 100_000, Duration::from_millis(1)).unwrap_err();
    println!("  {}", late);
    assert!(late.message.contains("did not end"), "{}", late);
    assert_eq!(session.clear(), Ok(1));

    println!("session: the next run is whole again");
    let run = session.transient(1e-12, 1e-9, 100_000, TIMEOUT).unwrap();
    assert_eq!(run.points, needed);
    assert_eq!(session.clear(), Ok(1));

    println!("session: bad step and stop times are refused");
    for (step, stop) in [(0.0, 1e-9), (1e-12, 0.0), (1e-9, 1e-12), (f64::NAN, 1e-9)] {
        assert!(session.transient(step, stop, 100_000, TIMEOUT).is_err(), "{} {}", step, stop);
    }
    assert!(session.transient(1e-12, 1e-9, 0, TIMEOUT).is_err());
    assert_eq!(session.loads(), 1);
}

#[test]
fn alter_pwl_and_hierarchical_node() {
    let folder = scratch("session_pair");
    let deck = kit_deck("pair.spice", &folder);
    let mut session = Session::start().unwrap();
    let vdd = 1.8;
    let names = ["v(a)".to_string(), "v(y)".to_string(), "v(xdut.mid)".to_string()];

    println!("session: loading two inverters with a switch on xdut.mid");
    session.load(&deck).unwrap();

    // Run with one stimulus and give the output's rise and fall crossings
    let mut run = |commands: &[String]| {
        for command in commands {
            session.command(command).unwrap();
        }
        session.transient(1e-12, 1e-9, 100_000, TIMEOUT).unwrap();
        let waves = session.waveforms(&names).unwrap();
        let output = waves.get("v(y)").unwrap();
        let rise = crossing(&waves.time, output, vdd / 2.0, Edge::Rise, 0.0);
        let fall = crossing(&waves.time, output, vdd / 2.0, Edge::Fall, 0.0);
        let last = output[output.len() - 1];
        let middle = waves.get("v(xdut.mid)").unwrap();
        let inner = middle[middle.len() - 1];
        assert_eq!(session.clear(), Ok(1));
        (rise, fall, last, inner)
    };

    println!("session: three PWL points give one output rise");
    let (rise, fall, last, _) = run(&[pwl(200e-12, 50e-12, None, vdd)]);
    println!("  rise {:?} fall {:?} end {:.3} V", rise, fall, last);
    assert!(rise.unwrap() > 225e-12 && fall.is_none() && last > 0.9 * vdd);

    println!("session: five PWL points give a rise and a fall");
    let (rise, fall, last, _) = run(&[pwl(200e-12, 50e-12, Some(300e-12), vdd)]);
    println!("  rise {:?} fall {:?} end {:.3} V", rise, fall, last);
    assert!(rise.unwrap() > 225e-12 && fall.unwrap() > 550e-12 && last < 0.1 * vdd);

    println!("session: back to three points, starting later");
    let (rise, fall, _, _) = run(&[pwl(400e-12, 50e-12, None, vdd)]);
    println!("  rise {:?} fall {:?}", rise, fall);
    assert!(rise.unwrap() > 425e-12 && fall.is_none());

    println!("session: holding xdut.mid low keeps the output high with the input low");
    let low_input = "alter @vin[pwl] = [ 0 0 1e-9 0 ]".to_string();
    let (_, _, free, free_inner) = run(&[low_input.clone(), "alter @vhold[dc] = 0".into()]);
    let (_, _, held, held_inner) = run(&[low_input.clone(), "alter @vhold[dc] = 1.8".into()]);
    let (_, _, released, _) = run(&[low_input, "alter @vhold[dc] = 0".into()]);
    println!("  v(y) free {:.3} V, held {:.3} V, released {:.3} V", free, held, released);
    println!("  v(xdut.mid) free {:.3} V, held {:.3} V", free_inner, held_inner);
    assert!(free < 0.1 * vdd && held > 0.9 * vdd && released < 0.1 * vdd);
    assert!(free_inner > 0.9 * vdd && held_inner < 0.1 * vdd);

    println!("session: a command on a device that does not exist fails");
    let error = session.command("alter @vnone[dc] = 1").unwrap_err();
    println!("  {}", error);
    assert!(error.contains("vnone"));
    assert!(session.command("nosuchcommand").is_err());

    println!("session: a PWL alter with an odd count of values fails");
    assert!(session.command("alter @vin[pwl] = [ 0 0 1e-9 ]").is_err());
    session.command("alter @vhold[dc] = 0").unwrap();
    assert_eq!(session.loads(), 1);
}

#[test]
fn decks_that_fail_to_load() {
    let folder = scratch("session_decks");
    let mut session = Session::start().unwrap();

    println!("session: a missing deck file fails");
    let error = session.load(&folder.join("nokit.spice")).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("nokit.spice"));

    println!("session: an instance of an unknown subcircuit fails");
    let error = session.load(&case("unknown_subcircuit.spice")).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("nosuchcell"));
    assert!(session.deck().is_none());

    println!("session: a garbled netlist line fails");
    let error = session.load(&case("garbled_line.spice")).unwrap_err();
    println!("  {}", error);

    println!("session: an empty deck fails");
    let empty = folder.join("empty.spice");
    fs::write(&empty, "").unwrap();
    let error = session.load(&empty).unwrap_err();
    println!("  {}", error);

    println!("session: a path with a space is refused");
    let spaced = folder.join("with space.spice");
    fs::copy(case("rc.spice"), &spaced).unwrap();
    assert!(session.load(&spaced).is_err());

    println!("session: a run with no deck fails");
    assert!(session.transient(1e-12, 1e-9, 5000, TIMEOUT).is_err());

    println!("session: the RC testbench then loads and measures");
    session.load(&case("rc.spice")).unwrap();
    session.transient(1e-12, 1e-9, 5000, TIMEOUT).unwrap();
    let job = rc_job(1, &case("rc.spice"));
    let waves = session.waveforms(&["v(in)".to_string(), "v(out)".to_string()]).unwrap();
    let values = measure::evaluate(&job.measures, &waves, &job.thresholds).unwrap();
    println!("  delay {:.1} ps", values[0] * 1e12);
    assert!(values[0] > 50e-12 && values[0] < 150e-12, "{}", values[0]);

    println!("session: a vector that the transient lacks fails");
    assert!(session.waveforms(&["v(nokit)".to_string()]).is_err());
    assert_eq!(session.clear(), Ok(1));

    println!("session: an operating point of the RC testbench reads one value a vector");
    session.operating_point(TIMEOUT).unwrap();
    let point = session.point(&["v(out)".to_string(), "i(vin)".to_string()]).unwrap();
    assert_eq!((point.time.len(), point.vectors["v(out)"].len()), (1, 1));
    assert_eq!(point.vectors["v(out)"][0], 0.0);
    assert!(session.waveforms(&["v(out)".to_string()]).unwrap_err().contains("not a transient"));
    assert!(session.point(&["v(nokit)".to_string()]).is_err());
    assert_eq!(session.clear(), Ok(1));

    println!("session: no vectors are read once the plots are destroyed");
    let error = session.waveforms(&["v(out)".to_string()]).unwrap_err();
    println!("  {}", error);
    assert!(error.contains("not a transient"));
    assert_eq!(session.loads(), 4);
}
