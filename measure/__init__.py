from . import response, samples, spectrum, transfer, trim, wrdata

__all__ = ["response", "samples", "spectrum", "transfer", "trim", "wrdata"]
