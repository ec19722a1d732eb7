"""Dahtex measurement and phase-domain model code."""
