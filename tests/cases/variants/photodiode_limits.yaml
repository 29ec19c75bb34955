# Each photodiode range at its limit (loads) and one step past it (refused),
# with the other keys of variants/base.yaml. Lengths step by the 5 nm grid,
# fingers by one.
- {key: photodiode.fingers, inside: 1, past: 0}
- {key: photodiode.fingers, inside: 32, past: 33}
- {key: photodiode.finger_width, inside: 0.25, past: 0.245}
- {key: photodiode.finger_width, inside: 1.0, past: 1.005}
- {key: photodiode.finger_length, inside: 0.5, past: 0.495}
- {key: photodiode.finger_length, inside: 20.0, past: 20.005}
- {key: photodiode.pitch, inside: 0.52, past: 0.515}
- {key: photodiode.pitch, inside: 5.0, past: 5.005}
