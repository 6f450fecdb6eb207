//! The hh_tripler cell: its schematic, its floorplan and the names by which decks probe it.

pub mod floorplan;
pub mod probes;
pub mod schematic;

pub use floorplan::floorplan;
pub use schematic::{build, mirror_segments, RF_FEEDS, SUBSTRATE_TIES, TIE_LENGTH_UM, TIE_WIDTH_UM};
