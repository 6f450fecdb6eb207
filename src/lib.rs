//! Sizing, netlisting and layout of millimetre-wave multiplier cells on IHP SG13G2.

pub mod harmonic;
pub mod spectrum;
pub mod ngspice;
pub mod measure;
pub mod design;
pub mod circuit;
pub mod tripler;
pub mod netlist;
pub mod rules;
pub mod layout;
pub mod lef;
pub mod commands;
pub mod output;
pub mod drive;
pub mod bias;
pub mod corners;
pub mod convergence;
