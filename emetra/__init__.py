"""Emetra measurement and flow helpers."""
