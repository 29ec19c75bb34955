# Size cases of the photodiode, each a set of photodiode keys changed from
# variants/base.yaml. make draws every case without 'refused' as a cell of its
# own name, and signoff/pfm_pixel.toml signs it off for DRC and LVS. A refused
# case must be refused by the loader with that reason.
#
# source: low and high (a range at its ends), past (beyond a range), combined
# (keys that together push one hazard: the widest fingers at the least gap, the
# most fingers at the least pitch, and a pitch too small for the finger width).

- {set: {photodiode.fingers: 1}, source: low}
- {set: {photodiode.fingers: 32}, source: high}
- {set: {photodiode.fingers: 0}, source: past, refused: "is outside 1 to 32"}
- {set: {photodiode.fingers: 33}, source: past, refused: "is outside 1 to 32"}
- {set: {photodiode.finger_width: 0.25}, source: low}
- {set: {photodiode.finger_width: 1.0}, source: high}
- {set: {photodiode.finger_width: 0.245}, source: past, refused: "is outside 0.25 to 1.0 (a contact in the head, licon.1 and licon.5a)"}
- {set: {photodiode.finger_width: 1.005}, source: past, refused: "is outside 0.25 to 1.0"}
- {set: {photodiode.finger_length: 0.5}, source: low}
- {set: {photodiode.finger_length: 20.0}, source: high}
- {set: {photodiode.finger_length: 0.495}, source: past, refused: "is outside 0.5 to 20.0"}
- {set: {photodiode.finger_length: 20.005}, source: past, refused: "is outside 0.5 to 20.0"}
- {set: {photodiode.pitch: 0.52}, source: low}
- {set: {photodiode.pitch: 5.0}, source: high}
- {set: {photodiode.pitch: 0.515}, source: past, refused: "is outside 0.52 to 5.0 (the narrowest finger and difftap.3)"}
- {set: {photodiode.pitch: 5.005}, source: past, refused: "is outside 0.52 to 5.0"}

- {set: {photodiode.finger_width: 1.0, photodiode.pitch: 1.27}, source: combined}
- {set: {photodiode.fingers: 32, photodiode.pitch: 0.52}, source: combined}
- {set: {photodiode.pitch: 1.0, photodiode.finger_width: 1.0}, source: combined, refused: "is below finger_width 1.0 + 0.27 um (difftap.3)"}
