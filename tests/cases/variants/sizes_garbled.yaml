# cut off inside a flow mapping
- {set: {schmitt.m2.l: 5.0}, source: draw}
- {set: {schmitt.m2.l: 
