"""Figures of each bench, computed from what its deck wrote in SIGNOFF_DIR."""
