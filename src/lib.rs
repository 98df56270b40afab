//! rumble-couple: a delay calculator with a crosstalk noise screen for coupled buses on ASAP7, whose every
//! figure comes from the project's own ngspice runs.

pub mod bus;
pub mod ccsn;
pub mod characterise;
pub mod dcalc;
pub mod git;
pub mod kit;
pub mod liberty;
pub mod net;
pub mod numeric;
pub mod path;
pub mod prove;
pub mod sdf;
pub mod spef;
pub mod spice;
pub mod verilog;
pub mod wire;
pub mod xtalk;
