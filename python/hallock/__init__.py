"""Measurement, sizing and plotting for the hallock receiver core."""
