"""Measurement code of the VCO's benches: tables written by ngspice's wrdata, waveform
measures, tail-noise suppression, the phase-noise estimate, and the figures a post
script prints."""

from .wave import (HYST, MIN_CYCLES, Drift, MeasError, TableError, amplitude_envelope,
                   cycle_frequency, drift, frequency, read_table, settling_time, swing_ppd)
from .noise import (K_B, TAIL_2F0_GAIN, excess_factor, fm_dbc_hz, gate_bias_noise, kelvin,
                    suppression_db, tail_2f0_dbc_hz, tail_lf_dbc_hz, tank_dbc_hz,
                    total_dbc_hz, varactor_bias_dbc_hz)
from .values import collect, emit, emit_all, grid, require
