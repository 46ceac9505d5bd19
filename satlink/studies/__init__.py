"""Design studies of Satlink cells."""
