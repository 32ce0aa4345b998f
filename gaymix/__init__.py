__all__ = ["gain", "noise", "power", "tone", "trim", "waveform"]
