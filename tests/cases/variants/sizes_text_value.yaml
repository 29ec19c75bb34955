# a length given as text
- {set: {schmitt.m2.l: five}, source: draw}
