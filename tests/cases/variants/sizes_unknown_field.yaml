# 'keys' where the list says 'set'
- {keys: {schmitt.m2.l: 5.0}, source: draw}
