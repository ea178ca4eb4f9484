"""Liberty reading and writing."""
