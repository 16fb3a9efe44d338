"""Amplifier model: FFX fit, active learning, crystal envelope and sample files."""
