//! SKY130 kit facts

pub mod layers;
pub mod rules;
