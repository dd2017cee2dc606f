// ------------------------------------------------------------
// mod.rs: the checks that aplint runs, in table order
// ------------------------------------------------------------
pub mod grid;
pub mod lefgds;

use crate::cell::Check;

pub fn all() -> Vec<Box<dyn Check>> {
    vec![Box::new(grid::Grid), Box::new(lefgds::LefGds)]
}
