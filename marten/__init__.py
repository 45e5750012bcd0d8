"""MARTEN measurement and model code."""
