from arnica.waves import fundamental, read_waves

__all__ = ["fundamental", "read_waves"]
