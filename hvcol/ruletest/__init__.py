"""Rule table acceptance."""
