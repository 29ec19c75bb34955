# a configuration whose rows print the figures that pixel_hand reads, for its tests
include = "tests/cases/pixel_hand/limits.toml"

[[spec]]
name = "cap_c_total"
figure = "cap.c_total_pf"
unit = "pF"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "cap_c_total_quarter_step"
figure = "cap.c_total_pf"
unit = "pF"
stretch = true
corners = ["tt"]
reason = "a quarter step"
at = {ramp_steps = 8000}

[[spec]]
name = "transfer_k_1na"
figure = "transfer.k_1na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_2na"
figure = "transfer.k_2na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_3na"
figure = "transfer.k_3na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_5na"
figure = "transfer.k_5na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_7na"
figure = "transfer.k_7na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_10na"
figure = "transfer.k_10na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_14na"
figure = "transfer.k_14na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_20na"
figure = "transfer.k_20na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_25na"
figure = "transfer.k_25na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_30na"
figure = "transfer.k_30na_hz_per_na"
unit = "Hz/nA"
stretch = true
at = {temp = [27, 37]}

[[spec]]
name = "transfer_k_30na_quarter"
figure = "transfer.k_30na_hz_per_na"
unit = "Hz/nA"
stretch = true
corners = ["tt"]
reason = "a quarter step"
at = {temp = 27, step_div = 8000}
