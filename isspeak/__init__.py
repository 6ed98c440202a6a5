"""Lane stimulus, deck writing and measurements."""
