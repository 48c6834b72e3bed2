"""Loop coefficients, NTF zeros, behavioural loops and the SNDR estimator."""
