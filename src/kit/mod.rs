//! SKY130 kit facts

pub mod layers;
