# Synthetic inputs of known answer for the measurement code (meas/).
# Each case is turned into an ngspice-style wrdata file by tests/test_meas.py and
# measured; the known answer is stated here beside its input.

[tone]
# x(t) = a cos(2 pi f t + phi): the phasor is a at phi.
freq_hz = 433.92e6
amplitude_v = 0.7
phase_deg = -37.5
periods = 8
step_ps = 3.0           # uneven ngspice-like steps are added around this
dbm_50ohm = 6.901960800285136   # 10 log10(0.7^2 / 100 / 1e-3)

[am]
# (1 + m cos(2 pi fm t)) cos(2 pi fc t): each sideband is m/2 of the carrier.
fc_hz = 433.92e6
fm_hz = 27.12e6
index = 0.05
sideband_dbc = -32.04119982655925   # 20 log10(0.025)
window_fm_periods = 2

[pm]
# cos(2 pi fc t + beta sin(2 pi fm t)): each sideband is J1(beta)/J0(beta).
fc_hz = 433.92e6
fm_hz = 27.12e6
beta = 0.04
window_fm_periods = 2

[constellation]
# 64-QAM symbols times a gain, plus an error orthogonal to them of known size.
symbols = 256
seed = 7
gain_re = 0.8
gain_im = -0.3
evm_db = -31.0

[bad_window]
# A window that is not a whole number of periods must raise, not give a figure.
freq_hz = 433.92e6
window_ns = 10.0
