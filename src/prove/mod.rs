pub mod bound;
pub mod ccsn;
pub mod histogram;
pub mod opensta;
pub mod path_sta;
pub mod report;
pub mod speed;
pub mod stage;
