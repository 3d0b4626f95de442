// SPICE netlists
