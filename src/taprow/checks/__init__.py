"""taprow's own checks."""
