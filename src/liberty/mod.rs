// ---------------------------------------------------------------------------
// liberty/mod.rs   Liberty header, tables, writer and reader
// ---------------------------------------------------------------------------

pub mod area;
pub mod header;
mod lexer;
pub mod reader;
pub mod table;
pub mod writer;
