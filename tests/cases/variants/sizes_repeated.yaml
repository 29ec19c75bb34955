# the same case twice
- {set: {schmitt.m2.l: 5.0}, source: draw}
- {set: {schmitt.m2.l: 5}, source: high}
