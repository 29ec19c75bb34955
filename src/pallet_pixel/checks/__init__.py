"""Own checks on built layouts and extracted netlists."""
