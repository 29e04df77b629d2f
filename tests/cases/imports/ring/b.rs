use crate::c::Stage;

pub fn step() -> u32 {
    Stage::default().0
}

#[cfg(test)]
mod tests {
    use crate::a;

    #[test]
    fn starts() {
        assert_eq!(a::start(), 1);
    }
}
