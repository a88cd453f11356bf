"""Measurements of luzdeltasigma benches: spectra, tone level, headroom and start-up."""
