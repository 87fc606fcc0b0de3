"""embsizer: sizing, layout and sign-off of a dynamically biased SC integrator on IHP SG13G2."""

__version__ = "0.1.0"
