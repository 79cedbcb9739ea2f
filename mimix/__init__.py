"""MIMIX measurement code and cascade model."""
