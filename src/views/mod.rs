//! Writers, one per view.
pub mod cdl;
pub mod datasheet;
pub mod gds;
pub mod lef;
pub mod libread;
pub mod verilog;
pub mod liberty;
