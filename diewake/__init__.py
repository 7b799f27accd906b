"""diewake-sar measurement code."""
