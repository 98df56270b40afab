//! rumble-couple: a delay calculator with a crosstalk noise screen for coupled buses on ASAP7, whose every
//! figure comes from the project's own ngspice runs. This release characterises the plan's six cells into an own
//! Liberty and writes bus nets as SPEF from its own field solver; the calculator and coupling of the plan follow.

pub mod bus;
pub mod characterise;
pub mod dcalc;
pub mod kit;
pub mod liberty;
pub mod net;
pub mod prove;
pub mod sdf;
pub mod spef;
pub mod spice;
pub mod verilog;
pub mod wire;
