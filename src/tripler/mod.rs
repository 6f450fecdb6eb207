//! The hh_tripler cell: its schematic, its floorplan and the names by which decks probe it.

pub mod extraction;
pub mod feeds;
pub mod floorplan;
pub mod probes;
pub mod schematic;
pub mod wires;

pub use floorplan::floorplan;
pub use schematic::{build, RF_FEEDS};
