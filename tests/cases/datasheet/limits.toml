kind = "models"
kit = "sky130"

[[spec]]
name = "function_tt"
figure = "mixer.gain_db"
min = 6.0
unit = "dB"
corners = ["tt"]
reason = "typical corner alone"
about = "Conversion gain at code 3 | whole mixer"

[[spec]]
name = "p1db"
figure = "model.p1db_dbm"
min = -22.0
unit = "dBm"
about = "Input 1 dB compression, model"

[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 5.0
unit = "us"
about = "Bias start-up time"

[[spec]]
name = "gain_spread_untrimmed"
figure = "trim.untrimmed_spread_db"
stretch = true
unit = "dB"
at = {vdd = [1.71, 1.89]}
