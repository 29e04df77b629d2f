use crate::b;

pub fn start() -> u32 {
    b::step() + 1
}
