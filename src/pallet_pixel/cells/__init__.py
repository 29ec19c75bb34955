"""Circuit cells of the pixel, each in its own guard ring."""
