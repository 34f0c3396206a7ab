"""lobmix measurement and model code."""
