//! Simulation: ngspice runs of the tool's own decks, the corners they run at, and the post
//! steps of the benches that sign-off runs.

pub mod bench;
pub mod bias;
pub mod convergence;
pub mod corners;
pub mod drive;
pub mod edge;
pub mod measure;
pub mod ngspice;
pub mod pick;
pub mod predict;
pub mod resistor;
pub mod sizing;
pub mod spectrum;
pub mod surroundings;
pub mod workers;
