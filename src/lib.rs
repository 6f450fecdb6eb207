//! Sizing, netlisting and layout of millimetre-wave multiplier cells on IHP SG13G2.

pub mod circuit;
pub mod commands;
pub mod design;
pub mod harmonic;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod output;
pub mod rules;
pub mod sim;
pub mod solve;
pub mod spice;
pub mod tripler;
