"""Gabilo measurement helpers."""
