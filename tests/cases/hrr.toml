# rows on the hrr bench's figures, as a configuration names them
[[spec]]
name = "hrr3"
figure = "hrr.hrr3_eq_db"
min = 60
unit = "dB"

[[spec]]
name = "hrr5"
figure = "hrr.hrr5_eq_db"
min = 60
unit = "dB"

[[spec]]
name = "hrr3_primary"
figure = "hrr.hrr3_primary_db"
unit = "dB"

[[spec]]
name = "hrr5_primary"
figure = "hrr.hrr5_primary_db"
unit = "dB"
