"""Checks that read the drawn layout back: centroid (the gm arrays' common-centroid placement)."""
