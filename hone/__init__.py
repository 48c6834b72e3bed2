"""HONE: second-order delta-sigma modulators on SKY130."""
