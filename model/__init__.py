"""sheaf-strobe link model."""
