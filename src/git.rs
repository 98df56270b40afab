//! The commit that a report names: the binary's own, fixed when it was built.

/// The short hash, with " with uncommitted changes" where the tree was dirty at build time.
pub const COMMIT: &str = env!("RUMBLE_COUPLE_COMMIT");
/// The full hash, with the same note.
pub const COMMIT_FULL: &str = env!("RUMBLE_COUPLE_COMMIT_FULL");

/// The Liberty that the project writes, in the source tree the binary was built from.
pub const OWN_LIBERTY: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/liberty/rumble_couple_tt.lib");
/// The stage proof's points in the same tree.
pub const STAGE_POINTS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/stage/points.toml");
/// The timed-path cases in the same tree.
pub const PATH_CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/path");
/// The pending list in the same tree.
pub const PENDING: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/pending");
/// The coupled-delay proof's cases in the same tree, and the buses they name.
pub const COUPLED_CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/coupled/cases.toml");
/// The glitch proof's cases in the same tree.
pub const GLITCH_CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/glitch/cases.toml");
pub const BUS_CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/bus");
