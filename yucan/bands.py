BANDS = ("wlan", "wimax")
CODES = (0, 1, 2, 3)

CENTRE_HZ = {"wlan": 2.45e9, "wimax": 2.6e9}
PASSBAND_HZ = {"wlan": (2.4e9, 2.5e9), "wimax": (2.5e9, 2.7e9)}
BAND_PIN = {"wlan": 0, "wimax": 1}


def other(band):
    return BANDS[1 - BANDS.index(band)]
