// ---------------------------------------------------------------------------
// liberty/write.rs: Liberty text from the characterised library
// ---------------------------------------------------------------------------

use crate::liberty::header::Header;
use crate::library::Library;

/// The whole Liberty file: header values from the kit's header, templates named
/// for their grids, then every cell.
pub fn write_library(header: &Header, library: &Library) -> String {
    todo!("{} {}", header.library, library.name)
}
