from measure.waveform import MeasureError, read_waveform, clock_falls, sample_bits

__all__ = ["MeasureError", "read_waveform", "clock_falls", "sample_bits"]
