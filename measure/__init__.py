from . import response, spectrum, trim, wrdata

__all__ = ["response", "spectrum", "trim", "wrdata"]
