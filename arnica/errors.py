class ArnicaError(Exception):
    """A fault in the user's input that the tool reports and stops on."""
