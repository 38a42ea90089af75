"""Measurements on modulator output records: code reading, noise cancellation, spectra and averages."""
