* BAND CODE
* The corner's runs take band 6 (1 MHz) unless a row or --at names another point.
.param band = 6
.param point = {band > 9 ? 6 : band}
.param band_bit0 = {band - 2*floor(band/2)}
.param band_bit1 = {floor(band/2) - 2*floor(band/4)}
.param band_bit2 = {floor(band/4) - 2*floor(band/8)}
.param band_bit3 = {floor(band/8) - 2*floor(band/16)}

* POINT TABLE
.param f0 = {point == 0 ? 10e3 : point == 1 ? 20e3 : point == 2 ? 50e3 : point == 3 ? 100e3 : point == 4 ? 200e3
+ : point == 5 ? 500e3 : point == 6 ? 1e6 : point == 7 ? 2e6 : point == 8 ? 5e6 : 10e6}
.param tclk = {1/(16*f0)}
.param window_clocks = {point == 7 ? 32 : point >= 8 ? 48 : 16}

* The analysed period starts lead_clocks after the settle window closes. At 1 MHz that
* is 0.55 us, where the long runs showed every harmonic settled. The faster points keep
* about 0.3 to 0.5 us, since the class-AB gate settles through the same rhigh.
.param lead_clocks = {point == 7 ? 17.2 : point == 8 ? 25.2 : point == 9 ? 45.2 : 9.2}
.param window_start = {tclk*(window_clocks + lead_clocks)}
.param window_stop = {window_start + 16*tclk}
