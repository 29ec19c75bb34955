# a source that the list does not know
- {set: {schmitt.m2.l: 5.0}, source: guess}
