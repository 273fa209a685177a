"""Dratank loop model, measurements and bench scripts."""
