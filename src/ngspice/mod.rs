pub mod ffi;
pub mod session;

pub use session::{RunStats, Session};
