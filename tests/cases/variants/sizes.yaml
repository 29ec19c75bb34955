# Size cases of the Schmitt trigger and its guard ring, each a set of keys changed
# from variants/base.yaml. make draws every case without 'refused' as a cell of
# its own name, and signoff/pfm_pixel.toml signs it off for DRC and LVS. A refused
# case must be refused by the loader with that reason.
#
# source: draw (the random draw of seed 20261223 that found DRC errors), low and
# high (a range at its ends), past (beyond a range), combined (keys that together
# push one hazard, here the distance from diffusion to a tap of LU.2 and LU.3).

- {set: {guard_ring.spacing: 3}, source: draw}
- {set: {guard_ring.width: 2}, source: draw}
- {set: {guard_ring.width: 4.38}, source: draw}
- {set: {schmitt.m2.l: 2}, source: draw}
- {set: {schmitt.m2.l: 5.0}, source: draw}
- {set: {schmitt.m2.l: 12.62}, source: draw}
- {set: {schmitt.m4.l: 12.665}, source: draw}
- {set: {schmitt.m2.nf: 64}, source: draw}

- {set: {vdd: 1.6}, source: low}
- {set: {vdd: 2.0}, source: high}
- {set: {schmitt.m1.w: 0.42}, source: low}
- {set: {schmitt.m1.w: 10.0}, source: high}
- {set: {schmitt.m1.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m1.l: 0.15}, source: low}
- {set: {schmitt.m1.l: 20.0}, source: high}
- {set: {schmitt.m1.nf: 1}, source: low}
- {set: {schmitt.m1.nf: 64}, source: high}
- {set: {schmitt.m2.w: 0.42}, source: low}
- {set: {schmitt.m2.w: 10.0}, source: high}
- {set: {schmitt.m2.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m2.l: 0.15}, source: low}
- {set: {schmitt.m2.l: 20.0}, source: high}
- {set: {schmitt.m2.nf: 1}, source: low}
- {set: {schmitt.m3.w: 0.42}, source: past, refused: "is below 1.0 um for a feedback device"}
- {set: {schmitt.m3.w: 1.0}, source: low}
- {set: {schmitt.m3.w: 10.0}, source: high}
- {set: {schmitt.m3.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m3.l: 0.15}, source: low}
- {set: {schmitt.m3.l: 20.0}, source: high}
- {set: {schmitt.m3.nf: 1}, source: low}
- {set: {schmitt.m3.nf: 64}, source: high}
- {set: {schmitt.m4.w: 0.42}, source: low}
- {set: {schmitt.m4.w: 10.0}, source: high}
- {set: {schmitt.m4.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m4.l: 0.15}, source: low}
- {set: {schmitt.m4.l: 20.0}, source: high}
- {set: {schmitt.m4.nf: 1}, source: low}
- {set: {schmitt.m4.nf: 64}, source: high}
- {set: {schmitt.m5.w: 0.42}, source: low}
- {set: {schmitt.m5.w: 10.0}, source: high}
- {set: {schmitt.m5.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m5.l: 0.15}, source: low}
- {set: {schmitt.m5.l: 20.0}, source: high}
- {set: {schmitt.m5.nf: 1}, source: low}
- {set: {schmitt.m5.nf: 64}, source: high}
- {set: {schmitt.m6.w: 0.42}, source: past, refused: "is below 1.0 um for a feedback device"}
- {set: {schmitt.m6.w: 1.0}, source: low}
- {set: {schmitt.m6.w: 10.0}, source: high}
- {set: {schmitt.m6.w: 100.0}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {schmitt.m6.l: 0.15}, source: low}
- {set: {schmitt.m6.l: 20.0}, source: high}
- {set: {schmitt.m6.nf: 1}, source: low}
- {set: {schmitt.m6.nf: 64}, source: high}
- {set: {guard_ring.width: 0.41}, source: low}
- {set: {guard_ring.width: 5.0}, source: high}
- {set: {guard_ring.spacing: 0.27}, source: low}
- {set: {guard_ring.spacing: 10.0}, source: high}

- {set: {schmitt.m4.w: 10.0, schmitt.m4.nf: 64}, source: combined}
- {set: {schmitt.m5.w: 10.0, schmitt.m4.nf: 64}, source: combined}
- {set: {schmitt.m1.w: 10.0, schmitt.m1.nf: 64}, source: combined}
- {set: {schmitt.m2.w: 10.0, guard_ring.spacing: 10.0}, source: combined}
