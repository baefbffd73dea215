"""Bit-by-bit model of the receive slice, built from one corner's block measurements."""
