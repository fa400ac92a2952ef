"""CISQUAD measurement code: figures taken from ngspice output."""
