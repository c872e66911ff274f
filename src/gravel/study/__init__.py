"""Studies of the library against the kit's cells."""
