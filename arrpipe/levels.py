# CONVERTER LEVELS
VREFP = 0.97
VREFN = 0.17
VR = VREFP - VREFN          # differential full scale is +-VR
VCM = 0.57
LSB = VR / 512
STAGES = 8
CALIBRATED = 3              # stages with split sampling capacitors
FRAGMENTS = 4
THRESHOLD = 0.25            # sub-ADC thresholds at +-VR/4
FLASH_THRESHOLDS = (-0.5, 0.0, 0.5)

# TIMING
FS = 10e6
PERIOD = 1 / FS
LATENCY = 5                 # CLK periods from sampling edge to DOUT
