"""Measurement, trim search and model runs of the 10-bit segmented R-2R DAC."""
