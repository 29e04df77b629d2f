// crate::b is named in this comment and in the string below, neither of them an import

#[derive(Default)]
pub struct Stage(pub u32);

pub fn label() -> &'static str {
    "crate::b"
}

pub fn again() -> u32 {
    crate::a::start()
}
