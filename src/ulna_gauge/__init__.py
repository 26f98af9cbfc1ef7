"""ulna-gauge: mechanical QA checks for standard-cell libraries (GDS + LEF [+ Liberty])."""
__version__ = "0.1.0"
