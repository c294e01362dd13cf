"""Project tools (importable as tools.<name>)."""
