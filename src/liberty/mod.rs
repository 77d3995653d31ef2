// ---------------------------------------------------------------------------
// liberty/mod.rs   Liberty header reader and library writer
// ---------------------------------------------------------------------------

pub mod area;
pub mod header;
pub mod table;
pub mod writer;
