from arnica.waves import fundamental, kept_window, read_waves

__all__ = ["fundamental", "kept_window", "read_waves"]
