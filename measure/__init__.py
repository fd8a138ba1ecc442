from . import loop, noise, response, sampled, samples, spectrum, transfer, trim, wrdata

__all__ = ["loop", "noise", "response", "sampled", "samples", "spectrum", "transfer", "trim", "wrdata"]
