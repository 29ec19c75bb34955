# the locked row of the pulse width, as the tests of pixel_hand need it
kind = "analog"

[[spec]]
name = "pulse_width"
figure = "transfer.pulse_30na_us"
unit = "us"
stretch = true
at = {temp = [27, 37]}
