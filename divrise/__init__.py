"""Divrise measurement code."""
