// ---------------------------------------------------------------------------
// lib.rs   sunode crate root
// ---------------------------------------------------------------------------

pub mod characterise;
pub mod compare;
pub mod deck;
pub mod extract;
pub mod graph;
pub mod gridstudy;
pub mod histogram;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod models;
pub mod netlist;
pub mod offgrid;
pub mod qcrit;
pub mod reduce;
pub mod report;
pub mod sim;
pub mod spec;
pub mod study;
pub mod twins;
