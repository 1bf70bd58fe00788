"""Characteriser of the jetway cells."""
