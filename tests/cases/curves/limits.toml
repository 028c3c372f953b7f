name = "terracerail"

[[spec]]
name = "col_ceiling_powerup"
figure = "col_powerup.peak_v"
max = 1.95
unit = "V"

[[spec]]
name = "col_psrr"
figure = "col_psrr.psrr_db"
min = 40
unit = "dB"

[[spec]]
name = "col_noise"
figure = "col_noise.vn_uvrms"
max = 50
unit = "uV"

[[spec]]
name = "col_noise"
figure = "col_noise.vn_uvrms"
max = 30
unit = "uV"
