// Coverage of the unseen check's points

use uxar::checks::interpolate::bilinear;
use uxar::checks::unseen::{unseen_points, PointError};

// The shipped 7 by 7 delay grid, in ns and pF
const SLEWS: [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
const LOADS: [f64; 7] = [0.0005, 0.0013, 0.0035, 0.0094, 0.0248, 0.0659, 0.1749];

fn smooth(slew: f64, load: f64) -> f64 {
    0.2 + 0.3 * slew + 4.0 * load + 0.5 * slew * load
}

/// One table value written 30% high must show at some point the check runs,
/// wherever it sits in the table.
#[test]
fn a_wrong_grid_value_shows_at_some_unseen_point() {
    let points = unseen_points(&SLEWS, &LOADS);
    let mut hidden = Vec::new();
    for i in 0..SLEWS.len() {
        for j in 0..LOADS.len() {
            // Write the table of a bilinear surface with one value off
            let mut values: Vec<Vec<f64>> = SLEWS.iter().map(|&x| LOADS.iter().map(|&y| smooth(x, y)).collect()).collect();
            values[i][j] *= 1.3;

            // Direct runs see the true surface at every point
            let caught = points.iter().any(|&(x, y)| {
                let table = bilinear(&SLEWS, &LOADS, &values, x, y).unwrap();
                !PointError::new(table * 1e-9, smooth(x, y) * 1e-9).passes()
            });
            if !caught {
                hidden.push((i, j));
            }
        }
    }
    println!("unseen: values off by 30% that no unseen point sees: {} of 49: {:?}", hidden.len(), hidden);
    assert!(hidden.is_empty(), "{} of 49 grid values can be 30% wrong and pass: {:?}", hidden.len(), hidden);
}

/// The check must run a point where the slew is small and the load large, and the reverse.
#[test]
fn unseen_points_reach_the_off_diagonal_corners() {
    let points = unseen_points(&SLEWS, &LOADS);
    println!("unseen: unseen points {:?}", points);
    let fast_heavy = points.iter().any(|&(x, y)| x < SLEWS[1] && y > LOADS[5]);
    let slow_light = points.iter().any(|&(x, y)| x > SLEWS[5] && y < LOADS[1]);
    assert!(fast_heavy && slow_light, "no point at (fast, heavy) or (slow, light)");
}
