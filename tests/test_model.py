import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from helpers import ROOT
from tools import tones, waveform

SOURCE = ROOT / "model" / "fallow_mixer.va"

F_RF = 2.400e9
F_LO = 2.390e9
F_IF = F_RF - F_LO
START = 250e-9
STOP = 350e-9
TIMEOUT = 120

# nominal LO, -10 dBm available from 100 ohm
LO_NOMINAL = math.sqrt(800 * 1e-4)

DEFAULTS = dict(k_rf=0.9, gm=13e-3, g2=0.0, g3=0.0, iq=0.16e-3, quad_k=6.5e-3, quad_vk=0.038,
                g_o=0.36e-3, c_cs=0.19e-12, loop_bw=3e6,
                k_lo=0.9, lo_gain=1.9, lo_sat=0.45, lo_pole=3.4e9, vsw=0.1,
                r_if=2.07e3, if_pole=250e6, a_f=0.85, v_out=0.55, r_out=1.0, r_in=1e6)

VECTORS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(lop)", "v(lon)"]

# Every ngspice complaint seen so far, including the ones it prints with a zero exit
# status (an unknown model parameter is only a warning, an out-of-range one aborts
# the analysis and still exits 0).
COMPLAINT = re.compile(r"error|warning|unrecogni[sz]ed|ignored|out of bounds|aborted|interrupted"
                       r"|unable|cannot|can't|couldn't|no such|not found|singular|timestep too small",
                       re.IGNORECASE)

POINTS = 4096

# Newton stops each step with a small error in the quad's product of RF and LO, and
# the slow IF pole adds these errors up. At the default reltol and vntol the weak-LO
# gain reads 0.4 % low, which is why both are tightened.
OPTIONS = ".option reltol=1e-5 vntol=1e-10"


class SimulationError(RuntimeError):
    pass


def compile_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise SimulationError("openvaf is not on PATH")
    osdi = Path(folder) / "fallow_mixer.osdi"
    done = subprocess.run([openvaf, str(SOURCE), "-o", str(osdi)], capture_output=True, text=True,
                          timeout=TIMEOUT)
    if done.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return osdi


def deck(osdi, rf, lo, params, stop=STOP):
    """Mixer between 50 ohm sources a side and 2 pF loads, rf and lo as differential EMF peaks."""
    model = " ".join(f"{name}={value!r}" for name, value in params.items())
    return f"""* fallow_mixer model against its equations
vrfp rfp_emf 0 sin(0 {rf / 2!r} {F_RF!r})
vrfn rfn_emf 0 sin(0 {-rf / 2!r} {F_RF!r})
rrfp rfp_emf rfp 50
rrfn rfn_emf rfn 50
vlop lop_emf 0 sin(0 {lo / 2!r} {F_LO!r})
vlon lon_emf 0 sin(0 {-lo / 2!r} {F_LO!r})
rlop lop_emf lop 50
rlon lon_emf lon 50
cifp ifp 0 2p
cifn ifn 0 2p
nmix ifp ifn rfp rfn lop lon 0 fm_model
.model fm_model fallow_mixer {model}
{OPTIONS}
.control
pre_osdi {osdi}
set num_threads=1
tran 5p {stop!r} {START - 10e-9!r} 5p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata waves.txt {" ".join(VECTORS)}
quit
.endc
.end
"""


def simulate(text):
    """Run one deck in a folder of its own and return its waveforms."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(text, encoding="ascii")
        try:
            done = subprocess.run([ngspice, "-b", str(path)], cwd=folder, capture_output=True,
                                  text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice ran past {TIMEOUT} s") from error
        log = done.stdout + done.stderr
        if done.returncode != 0:
            raise SimulationError(f"ngspice exited with {done.returncode}:\n{log}")
        complaints = [line for line in log.splitlines() if COMPLAINT.search(line)]
        if complaints:
            raise SimulationError("ngspice complained:\n" + "\n".join(complaints))
        return waveform.load(Path(folder) / "waves.txt", VECTORS)


def phasor(time, values, freq):
    amplitude, phase = tones.tone(time, values, freq, START, STOP)
    return amplitude * np.exp(1j * phase)


def measure(time, vectors):
    """RF, LO and IF phasors (cos convention, absolute time) of the differential voltages."""
    rf = phasor(time, vectors["v(rfp)"] - vectors["v(rfn)"], F_RF)
    lo = phasor(time, vectors["v(lop)"] - vectors["v(lon)"], F_LO)
    output = phasor(time, vectors["v(ifp)"] - vectors["v(ifn)"], F_IF)
    return rf, lo, output


def share(params):
    """Share of the RF current that reaches the quad at rest, a phasor: the quad's admittance over
    the whole admittance at the drain node."""
    level = math.sqrt(params["iq"] / params["quad_k"]) / (2 * params["quad_vk"])
    admittance = 4 * params["quad_k"] * params["quad_vk"] * level * -math.expm1(-level)
    return admittance / (admittance + params["g_o"] + 2j * math.pi * F_RF * params["c_cs"])


def switching(params, lo):
    """Fundamental phasor of s(t), halved, for an LO port phasor.

    The LO stage's odd harmonics pass its pole with their own gain and phase, and at
    the nominal LO they move the fundamental of s by about 0.5 %, so we carry them
    through rather than drive the quad with a pure sine.
    """
    theta = 2 * np.pi * np.arange(POINTS) / POINTS
    drive = params["k_lo"] * abs(lo) * np.cos(theta)
    stage = params["lo_sat"] * np.tanh(params["lo_gain"] * drive / params["lo_sat"])
    harmonics = np.fft.rfft(stage)
    order = np.arange(len(harmonics))
    gate = np.fft.irfft(harmonics / (1 + 1j * order * F_LO / params["lo_pole"]), POINTS)
    switch = np.tanh(gate / params["vsw"])
    return np.fft.rfft(switch)[1] / POINTS * np.exp(1j * np.angle(lo))


def transconductance(params, amplitude):
    """Fundamental of the transconductors' differential current per volt of RF port amplitude."""
    theta = 2 * np.pi * np.arange(POINTS) / POINTS
    gate = params["k_rf"] * amplitude * np.cos(theta)

    def side(v):
        return params["gm"] * v + params["g2"] * v**2 + params["g3"] * v**3

    difference = side(gate / 2) - side(-gate / 2)
    return 2 * np.fft.rfft(difference)[1].real / POINTS / amplitude


def pure_sine_output(params, rf, lo):
    """IF amplitude with a pure sine at the quad gates, the LO stage's harmonics dropped."""
    theta = 2 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
    drive = params["k_lo"] * lo * np.sin(theta)
    stage = params["lo_sat"] * np.tanh(params["lo_gain"] * drive / params["lo_sat"])
    gate = 2 * np.mean(stage * np.sin(theta)) / math.hypot(1, F_LO / params["lo_pole"])
    c1 = np.mean(np.tanh(gate * np.sin(theta) / params["vsw"]) * np.sin(theta))
    return (params["a_f"] * params["r_if"] * abs(share(params)) * params["gm"] * params["k_rf"] * rf * c1
            / abs(1 + 1j * F_IF / params["if_pole"]))


def expected_output(params, rf, lo):
    """IF phasor of v(ifp) - v(ifn) from the model's own equations, the drain node taken as linear
    about its rest point (small RF, or a rest current far above the swing)."""
    current = transconductance(params, abs(rf)) * share(params) * rf * np.conj(switching(params, lo))
    drain = -params["r_if"] * current / (1 + 1j * F_IF / params["if_pole"])
    return params["a_f"] * drain


class CompiledModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.osdi = compile_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()


class ModelTest(CompiledModel):
    TOLERANCE = 0.01

    def run_case(self, rf, lo=LO_NOMINAL, **changes):
        params = dict(DEFAULTS, **changes)
        time, vectors = simulate(deck(self.osdi, rf, lo, params))
        rf_port, lo_port, output = measure(time, vectors)
        return rf_port, output, expected_output(params, rf_port, lo_port)

    def assertAgrees(self, output, expected):
        error = abs(output - expected) / abs(expected)
        self.assertLess(error, self.TOLERANCE,
                        f"IF {abs(output):.6e} V at {math.degrees(np.angle(output)):.2f} deg, "
                        f"equations give {abs(expected):.6e} V at {math.degrees(np.angle(expected)):.2f} deg")

    def test_small_signal_gain(self):
        rf, output, expected = self.run_case(1e-3)
        self.assertAgrees(output, expected)

        # The pure-sine form leaves out the LO harmonics and reads about 0.5 % low.
        pure_sine = pure_sine_output(DEFAULTS, abs(rf), LO_NOMINAL)
        self.assertLess(abs(abs(output) / pure_sine - 1), self.TOLERANCE)

    def test_weak_lo(self):
        # soft switching, where the tanh shape of s sets the gain
        _, output, expected = self.run_case(1e-3, lo=0.05)
        self.assertAgrees(output, expected)

    def test_floor_compresses(self):
        small_rf, small, _ = self.run_case(1e-3)
        large_rf, large, _ = self.run_case(0.2)

        # each side would swing to -0.5 mA without the floor
        ratio = (abs(large) / abs(large_rf)) / (abs(small) / abs(small_rf))
        self.assertLess(ratio, 0.8)

    def test_cubic_term(self):
        # iq far above the swing, so the floor stays out of the way
        gains = {}
        for g3 in (-0.8, 0.0, 0.8):
            rf, output, expected = self.run_case(0.1, iq=5e-3, g3=g3)
            self.assertAgrees(output, expected)
            gains[g3] = abs(output) / abs(rf)
        self.assertLess(gains[-0.8], 0.95 * gains[0.0])
        self.assertGreater(gains[0.8], 1.05 * gains[0.0])


class GarbledRunTest(CompiledModel):
    def test_good_deck_runs(self):
        time, vectors = simulate(deck(self.osdi, 1e-3, LO_NOMINAL, DEFAULTS, stop=START))
        self.assertGreater(len(time), 1000)

    def test_unknown_parameter(self):
        params = dict(DEFAULTS, k_if=1.0)
        with self.assertRaisesRegex(SimulationError, "k_if"):
            simulate(deck(self.osdi, 1e-3, LO_NOMINAL, params, stop=START))

    def test_parameter_out_of_range(self):
        params = dict(DEFAULTS, vsw=-0.1)
        with self.assertRaisesRegex(SimulationError, "vsw"):
            simulate(deck(self.osdi, 1e-3, LO_NOMINAL, params, stop=START))

    def test_missing_library(self):
        missing = Path(self.folder.name) / "missing.osdi"
        with self.assertRaisesRegex(SimulationError, "missing.osdi"):
            simulate(deck(missing, 1e-3, LO_NOMINAL, DEFAULTS, stop=START))


if __name__ == "__main__":
    unittest.main()
