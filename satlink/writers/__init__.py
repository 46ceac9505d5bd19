"""Writers of the library's views."""
