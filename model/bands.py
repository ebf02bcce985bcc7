"""Band tables of the oscillator at each corner"""

# Typed from the osc bench at tt, ss_hot and ff_cold (signoff sim, commit 09c219c, schematic,
# trapezoidal integration at 5 ps). Frequencies in Hz at VCTRL 0.4 V and 1.3 V for codes 0 to 15,
# and the tuning curve of the band that centres 4 GHz at 0.4, 0.55 to 1.15 and 1.3 V.

WINDOW = (0.4, 1.3)

BANDS = {
    "tt": {
        "low": [3.6810e9, 3.7072e9, 3.7364e9, 3.7637e9, 3.7945e9, 3.8231e9, 3.8549e9, 3.8848e9,
                3.9186e9, 3.9499e9, 3.9849e9, 4.0178e9, 4.0547e9, 4.0894e9, 4.1280e9, 4.1645e9],
        "high": [3.7578e9, 3.7853e9, 3.8155e9, 3.8442e9, 3.8754e9, 3.9054e9, 3.9383e9, 3.9697e9,
                 4.0032e9, 4.0361e9, 4.0722e9, 4.1067e9, 4.1440e9, 4.1804e9, 4.2201e9, 4.2584e9],
        "centre_code": 9,
        "curve_vctrl": [0.40, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.30],
        "curve_hz": [3.9499e9, 3.9590e9, 3.9674e9, 3.9778e9, 3.9896e9, 4.0019e9, 4.0136e9, 4.0240e9, 4.0361e9],
    },
    "ss_hot": {
        "low": [3.5292e9, 3.5576e9, 3.5895e9, 3.6192e9, 3.6533e9, 3.6844e9, 3.7193e9, 3.7519e9,
                3.7898e9, 3.8241e9, 3.8626e9, 3.8988e9, 3.9401e9, 3.9783e9, 4.0212e9, 4.0617e9],
        "high": [3.6086e9, 3.6386e9, 3.6720e9, 3.7034e9, 3.7387e9, 3.7715e9, 3.8080e9, 3.8424e9,
                 3.8813e9, 3.9173e9, 3.9574e9, 3.9954e9, 4.0378e9, 4.0777e9, 4.1222e9, 4.1643e9],
        "centre_code": 12,
        "curve_vctrl": [0.40, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.30],
        "curve_hz": [3.9401e9, 3.9498e9, 3.9589e9, 3.9701e9, 3.9831e9, 3.9971e9, 4.0108e9, 4.0232e9, 4.0378e9],
    },
    "ff_cold": {
        "low": [3.8187e9, 3.8428e9, 3.8693e9, 3.8944e9, 3.9218e9, 3.9479e9, 3.9766e9, 4.0039e9,
                4.0331e9, 4.0615e9, 4.0928e9, 4.1225e9, 4.1548e9, 4.1860e9, 4.2202e9, 4.2528e9],
        "high": [3.8829e9, 3.9083e9, 3.9356e9, 3.9622e9, 3.9897e9, 4.0173e9, 4.0469e9, 4.0757e9,
                 4.1042e9, 4.1344e9, 4.1667e9, 4.1982e9, 4.2306e9, 4.2636e9, 4.2989e9, 4.3336e9],
        "centre_code": 6,
        "curve_vctrl": [0.40, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.30],
        "curve_hz": [3.9766e9, 3.9833e9, 3.9896e9, 3.9976e9, 4.0071e9, 4.0171e9, 4.0269e9, 4.0358e9, 4.0469e9],
    },
}

# Lowest and highest gain over the lock points that the bank search can leave, in Hz/V.
# The search counts at DAC code 8 (0.88 V), so the chosen band sits within half a band step plus
# one count (7.8 MHz) of the target there. The range is read off the curves above by linear
# interpolation: 0.65 to 1.10 V at tt, 0.66 to 1.08 V at ss_hot and 0.63 to 1.11 V at ff_cold.
KV_LOCK = {
    "tt": (94.6e6, 123.0e6),
    "ss_hot": (103.5e6, 140.0e6),
    "ff_cold": (67.9e6, 100.0e6),
}
