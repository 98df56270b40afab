pub mod histogram;
pub mod report;
