"""Code patterns and post-processing of the cell's testbenches."""
