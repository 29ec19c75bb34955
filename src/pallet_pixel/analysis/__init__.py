"""Hand calculations, joins of bench figures and the results page."""
