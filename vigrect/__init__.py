"""Vigrect: 13.56 MHz active full-wave rectifier on SKY130."""
