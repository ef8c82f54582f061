//! Layout of sized cells

pub mod gds;
pub mod geometry;
pub mod lef;
pub mod mos;
pub mod ring;
pub mod via;
pub mod block;
pub mod comp;
pub mod res;
pub mod route;
pub mod views;
pub use comp::{comp_views, tapsel_views};
pub use views::peak_views;
