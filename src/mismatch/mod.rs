// Mismatch Monte Carlo: PHIG drawn per instance from a fixed seed, each sample run twice.

pub mod batch;
pub mod threshold;
