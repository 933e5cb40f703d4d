"""wimclockring support code."""
