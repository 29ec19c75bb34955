# a device that the Schmitt trigger does not have
- {set: {schmitt.m7.w: 1.0}, source: draw}
