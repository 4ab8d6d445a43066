"""Sizing of passive pseudo-balun Dickson envelope detectors on SKY130."""
