// ---------------------------------------------------------------------------
// liberty/mod.rs   Liberty header reader and library writer
// ---------------------------------------------------------------------------

pub mod header;
pub mod writer;
