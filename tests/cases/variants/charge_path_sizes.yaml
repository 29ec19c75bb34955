# Size cases of the charging path, each a key of the charge_path section
# changed from variants/base.yaml. make draws every case without 'refused' as a
# cell of its own name, and signoff/pfm_pixel.toml signs it off for DRC and
# LVS. A refused case must be refused by the loader with that reason.
#
# source: low and high (a range at its ends), past (beyond a range).

- {set: {charge_path.mx.w: 0.42}, source: low}
- {set: {charge_path.mx.w: 10.0}, source: high}
- {set: {charge_path.mx.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {charge_path.mx.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {charge_path.mx.l: 0.15}, source: low}
- {set: {charge_path.mx.l: 20.0}, source: high}
- {set: {charge_path.mx.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {charge_path.mx.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {charge_path.mx.nf: 1}, source: low}
- {set: {charge_path.mx.nf: 64}, source: high}
- {set: {charge_path.mx.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {charge_path.mx.nf: 65}, source: past, refused: "is outside 1 to 64"}
- {set: {charge_path.mr.w: 0.42}, source: low}
- {set: {charge_path.mr.w: 10.0}, source: high}
- {set: {charge_path.mr.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {charge_path.mr.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {charge_path.mr.l: 0.15}, source: low}
- {set: {charge_path.mr.l: 20.0}, source: high}
- {set: {charge_path.mr.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {charge_path.mr.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {charge_path.mr.nf: 1}, source: low}
- {set: {charge_path.mr.nf: 64}, source: high}
- {set: {charge_path.mr.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {charge_path.mr.nf: 65}, source: past, refused: "is outside 1 to 64"}
