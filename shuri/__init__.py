"""SHURI readout: measurements and model."""
