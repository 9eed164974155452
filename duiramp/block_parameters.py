"""Model parameters from small ngspice decks of the blocks at the corner that signoff sets."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from duiramp.model import BlockParameters
from duiramp.run_cost import log_figures, mos_devices

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = {"fast": 40e6, "slow": 10e6}
X_SLOPES_V_PER_NS = {"fast": (40, 52, 64), "slow": (10, 13, 16)}
LEVEL_OFFSETS_V = (-0.16, -0.096, -0.032, 0.032, 0.096, 0.16)  # about VDD/2, inside both presets at 1.08 V
CMIM_AREA = 1.5e-15       # F/um2, the kit's nominal cap_cmim
CMIM_PERIMETER = 40e-18   # F/um
BLOCKS = ["crossing_detector", "charge_source_p", "charge_source_n", "correction_array", "bias", "quantizer",
          "ramp_control", "phase_generator"]


class MeasureError(RuntimeError):
    pass


# DECKS

DETECTOR_DELAY = """Crossing detector delay at several x slopes, loaded by ramp_control and the sign latch
.include ../header.spice
.include ../cells.spice
.param a0=-0.15 a1=0.214 t0=2n t1=16n tend=16n fast=@FAST@
.param vx={vdd*5/8}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd*fast}
rspeed speed_in speed 50
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* INPUTS
vinp inp_src 0 pwl(0 {vx+a0} {t0} {vx+a0} {t1} {vx+a1})
vinn inn_src 0 pwl(0 {vx-a0} {t0} {vx-a0} {t1} {vx-a1})
rinp inp_src inp 1k
rinn inn_src inn 1k
xcinp inp 0 cap_cmim w=32.6u l=32.6u
xcinn inn 0 cap_cmim w=32.6u l=32.6u

* CONTROL
vphase phase_src 0 pwl(0 0 1n 0 1.1n {vdd} {tend-1n} {vdd} {tend-0.9n} 0)
rphase phase_src phase_in 50
xi1 phase_b phase_in vdd 0 sg13g2_inv_1
xi2 phase phase_b vdd 0 sg13g2_inv_1
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd} 1.6n {vdd} 1.7n 0)
rpre pre_src pre_in 50
xi3 pre_b pre_in vdd 0 sg13g2_inv_1
xi4 pre pre_b vdd 0 sg13g2_inv_1
vclk clk 0 0

* DUT AND LOAD
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector
xramp vdd 0 phase pre pre_b trip on on_b corr timeout ramp_control
xsign vdd 0 outp outn clk sign_p sign_n quantizer

.control
save v(vdd) v(inp) v(inn) v(trip)
@RUNS@
rusage all
.endc
.end
"""

DELAY_RUN = """alterparam t1={t1}
alterparam tend={tend}
reset
tran {step} {tend}
let half = v(vdd)[0]/2
let diff = v(inp) - v(inn)
let tz = -1
let tt = -1
meas tran tz when diff=0 rise=1
meas tran tt when v(trip)=$&half rise=1
if tz > 0 & tt > tz
  let delay_{index} = tt - tz
  let slope_{index} = deriv(diff)
  meas tran xslope_{index} find slope_{index} at=$&tz
  print delay_{index} xslope_{index}
else
  echo "delay_{index} = failed"
end
"""

DETECTOR_INPUT = """Crossing detector input capacitance, driven differentially at the balance point
.include ../header.spice
.include ../cells.spice
.param vx={vdd*5/8}

vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed 0 {vdd}
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias
vinp inp 0 dc {vx} ac 0.5
vinn inn 0 dc {vx} ac 0.5 180
xdut vdd 0 inp inn vbn_det outp outn trip crossing_detector
vclk clk 0 0
xsign vdd 0 outp outn clk sign_p sign_n quantizer
xramp vdd 0 vdd 0 vdd trip on on_b corr timeout ramp_control

.control
op
ac lin 1 10meg 10meg
let cin = abs(imag(i(vinp)))/(2*pi*10e6*0.5)
print cin
rusage all
.endc
.end
"""

SOURCES = """Charge source and sink ramping 700 fF outputs through the output range, stopped by ramp_control
.include ../header.spice
.include ../cells.spice
.param fast=@FAST@ ttrip=@TTRIP@
@RSHUNT@

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib 0 ibias 10u
rib ibias 0 1meg
cib ibias 0 1p
vspeed speed_in 0 {vdd*fast}
rspeed speed_in speed 50
xbias vdd 0 ibias speed vbn_det vbref vbn_chg vcas_p vcas_n vpresetn vpresetp vcmx bias

* CONTROL
* A preset from 1.6 to 2.2 ns, the ramp set by ramp_control, and a trip after tramp.
vphase phase_src 0 pwl(0 0 1n 0 1.1n {vdd})
rphase phase_src phase_in 50
xi1 phase_b phase_in vdd 0 sg13g2_inv_1
xi2 phase phase_b vdd 0 sg13g2_inv_2
vpre pre_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 2.1n {vdd} 2.2n 0)
rpre pre_src pre_in 50
xi3 pre_a pre_in vdd 0 sg13g2_inv_1
xi4 pre_c pre_a vdd 0 sg13g2_inv_4
xi5 pre_b pre_c vdd 0 sg13g2_inv_8
xi6 pre pre_b vdd 0 sg13g2_inv_8
vtrip trip_src 0 pwl(0 0 {ttrip} 0 {ttrip+0.1n} {vdd})
rtrip trip_src trip_in 50
xi7 trip_b trip_in vdd 0 sg13g2_inv_1
xi8 trip trip_b vdd 0 sg13g2_inv_1
xramp vdd 0 phase pre pre_b trip on on_b corr timeout ramp_control

* DUT
xsp vdd 0 outp vg vcas_p on on_b pre pre_b vpresetn charge_source_p
xsn vdd 0 outn vbn_chg vcas_n on on_b pre pre_b vpresetp charge_source_n

* LOAD
* The p source gate is held like the CMFB node: sampled from vbref while off, left on 75 fF while on.
xg1 vbref on_b vg 0 sg13_lv_nmos w=0.3u l=0.13u
xg2 vbref on vg vdd sg13_lv_pmos w=0.3u l=0.13u
xcg vg vdd cap_cmim w=7u l=7u
xcp outp 0 cap_cmim w=21.4u l=21.4u
xcn outn 0 cap_cmim w=21.4u l=21.4u
xccorr corr 0 cap_cmim w=2.5u l=2.5u

.control
save v(vdd) v(outp) v(outn) v(on) v(pre) v(trip)
tran @STEP@ @TSTOP@
let vh = v(vdd)[0]
let half = vh/2

* ramp start and preset levels
let tpre = -1
let ton = -1
meas tran tpre when v(pre)=$&half fall=1
if tpre > 0
  meas tran ton when v(on)=$&half rise=1 td=$&tpre
end
if tpre > 0 & ton > tpre
  let set_delay = ton - tpre
  meas tran preset_p find v(outp) at=$&ton
  meas tran preset_n find v(outn) at=$&ton
  print set_delay preset_p preset_n
else
  echo "set_delay = failed"
end

* slopes at each level
@LEVELS@

* trip to stop, as time at the slope just before the trip, from a ramp tripped near VDD/2
alterparam ttrip=@TTRIP_MID@
reset
tran @STEP@ @TSTOP_MID@
let vh = v(vdd)[0]
let half = vh/2
let ttr = -1
meas tran ttr when v(trip)=$&half rise=1
if ttr > 0
  let tstart = ttr - @SPAN@
  let tbefore = ttr - 0.1n
  let tafter = ttr + @TSETTLE@
  meas tran p_trip find v(outp) at=$&ttr
  meas tran n_trip find v(outn) at=$&ttr
  meas tran p_end find v(outp) at=$&tafter
  meas tran n_end find v(outn) at=$&tafter
  meas tran p_start find v(outp) at=$&tstart
  meas tran n_start find v(outn) at=$&tstart
  meas tran p_before find v(outp) at=$&tbefore
  meas tran n_before find v(outn) at=$&tbefore
  let sp_trip = (p_before - p_start)/(tbefore - tstart)
  let sn_trip = (n_start - n_before)/(tbefore - tstart)
  let turn_off = ((p_end - p_trip) + (n_trip - n_end))/(sp_trip + sn_trip)
  print p_trip n_trip turn_off
else
  echo "turn_off = failed"
end
rusage all
.endc
.end
"""

LEVEL = """let level_{index} = half {offset:+}
let below_{index} = level_{index} - 0.02
let above_{index} = level_{index} + 0.02
let tpa_{index} = -1
let tpb_{index} = -1
let tna_{index} = -1
let tnb_{index} = -1
meas tran tpa_{index} when v(outp)=$&below_{index} rise=1 td=$&ton
meas tran tpb_{index} when v(outp)=$&above_{index} rise=1 td=$&ton
meas tran tna_{index} when v(outn)=$&above_{index} fall=1 td=$&ton
meas tran tnb_{index} when v(outn)=$&below_{index} fall=1 td=$&ton
let tpm_{index} = -1
let tnm_{index} = -1
meas tran tpm_{index} when v(outp)=$&level_{index} rise=1 td=$&ton
meas tran tnm_{index} when v(outn)=$&level_{index} fall=1 td=$&ton
if tpa_{index} > 0 & tpb_{index} > tpa_{index} & tna_{index} > 0 & tnb_{index} > tna_{index} & tpm_{index} > ton & tnm_{index} > ton
  let slope_p_{index} = 0.04/(tpb_{index} - tpa_{index})
  let slope_n_{index} = 0.04/(tnb_{index} - tna_{index})
  let ramp_p_{index} = tpm_{index} - ton
  let ramp_n_{index} = tnm_{index} - ton
  print level_{index} slope_p_{index} slope_n_{index} ramp_p_{index} ramp_n_{index}
else
  echo "slope_p_{index} = failed"
end
"""

QUANTIZER = """Quantizer offset, a slow ramp of -4 to +4 mV at VDD/2 over 32 clocks
.include ../header.spice
.include ../cells.spice
.param vc={vdd/2}

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk clk_src clk_in 50
xclk1 clk_b clk_in vdd 0 sg13g2_inv_1
xclk2 clk clk_b vdd 0 sg13g2_inv_4

* The first clock sees -4 mV for a defined start.
vinp inp_src 0 pwl(0 {vc-0.002} 20n {vc-0.002} 820n {vc+0.002})
vinn inn_src 0 pwl(0 {vc+0.002} 20n {vc+0.002} 820n {vc-0.002})
rinp inp_src inp 50
rinn inn_src inn 50
xdut vdd 0 inp inn clk outp outn quantizer
xloadp outp_b outp vdd 0 sg13g2_inv_2
xloadn outn_b outn vdd 0 sg13g2_inv_2

.control
save v(clk) v(inp) v(inn) v(outp) v(vdd)
tran 20p 830n
let vh = v(vdd)[0]/2
let tflip = -1
meas tran tflip when v(outp)=$&vh rise=1 td=16n
if tflip > 0
  let tedge = 5n + 25n*floor((tflip - 5n)/25n)
  let vin = v(inp) - v(inn)
  meas tran offset find vin at=$&tedge
  print offset
else
  echo "offset = failed"
end
rusage all
.endc
.end
"""

PHASES = """Phase generator at the speed's clock: ramp windows from preset end to the end of each transfer phase
.include ../header.spice
.include ../cells.spice
.param period=@PERIOD@

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
xdut vdd vss clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b pre1 pre1_b pre2 pre2_b phase_generator

* LOAD
* Switch gates of both integrators, as in the phase_timing bench.
xc1 p1 vss cap_cmim w=8.5u l=8.5u
xc2 p1_b vss cap_cmim w=8.5u l=8.5u
xc3 p1e vss cap_cmim w=8.5u l=8.5u
xc4 p1e_b vss cap_cmim w=8.5u l=8.5u
xc5 p2 vss cap_cmim w=8.5u l=8.5u
xc6 p2_b vss cap_cmim w=8.5u l=8.5u
xc7 p2e vss cap_cmim w=8.5u l=8.5u
xc8 p2e_b vss cap_cmim w=8.5u l=8.5u
xc9 pre1 vss cap_cmim w=4u l=4u
xc10 pre1_b vss cap_cmim w=4u l=4u
xc11 pre2 vss cap_cmim w=4u l=4u
xc12 pre2_b vss cap_cmim w=4u l=4u

.control
save v(vdd) v(pre1) v(pre2) v(p1e) v(p2e)
tran 5p @STOP@
let vh = v(vdd)[0]/2
let from = @FROM@
meas tran t_pre1 when v(pre1)=$&vh fall=1 td=$&from
meas tran t_pre2 when v(pre2)=$&vh fall=1 td=$&from
meas tran t_p2e when v(p2e)=$&vh fall=1 td=$&t_pre1
meas tran t_p1e when v(p1e)=$&vh fall=1 td=$&t_pre2
let window_first = t_p2e - t_pre1
let window_second = t_p1e - t_pre2
print window_first window_second
rusage all
.endc
.end
"""


def array_deck():
    """The array_lsb bench as it stands, with the corner's header and cells."""
    lines = (ROOT / "benches/array_lsb.sp").read_text().split("\n")
    return "\n".join([lines[0], ".include ../header.spice", ".include ../cells.spice", *lines[1:]])


def noise_deck():
    lines = (ROOT / "benches/detector_noise.sp").read_text().split("\n")
    return "\n".join([lines[0], ".include ../header.spice", ".include ../cells.spice", *lines[1:]])


def delay_deck(speed):
    runs = []
    for index, slope in enumerate(X_SLOPES_V_PER_NS[speed]):
        t1 = 2e-9 + 2 * (0.214 + 0.15) / (slope * 1e6)
        runs.append(DELAY_RUN.format(index=index, t1=f"{t1:.4g}", tend=f"{t1 + 1e-9:.4g}",
                                     step="5p" if speed == "fast" else "10p"))
    return DETECTOR_DELAY.replace("@FAST@", "1" if speed == "fast" else "0").replace("@RUNS@", "\n".join(runs))


# At the slow corner the operating point fails on the bias's ibias node with the speed pin low, and
# 1 Tohm from every node to ground lets it converge. The fast speed converges without it and fails
# with it, so only the slow speed's deck carries it.
RSHUNT = ".option rshunt=1e12"


def sources_deck(speed):
    levels = "\n".join(LEVEL.format(index=index, offset=offset) for index, offset in enumerate(LEVEL_OFFSETS_V))
    fast = speed == "fast"
    # The first ramp runs past the top level, with room for a source at half its current, and the
    # second is tripped near VDD/2 + 0.05 V.
    ramp, ramp_mid, settle = (30e-9, 6.5e-9, 3e-9) if fast else (120e-9, 26e-9, 8e-9)
    trip, trip_mid = 2.3e-9 + ramp, 2.3e-9 + ramp_mid
    return (SOURCES.replace("@FAST@", "1" if fast else "0").replace("@TTRIP@", f"{trip:.4g}")
            .replace("@TSTOP@", f"{trip:.4g}").replace("@TSETTLE@", f"{settle:.4g}")
            .replace("@TTRIP_MID@", f"{trip_mid:.4g}").replace("@TSTOP_MID@", f"{trip_mid + settle + 1e-9:.4g}")
            .replace("@STEP@", "5p" if fast else "20p").replace("@LEVELS@", levels)
            .replace("@RSHUNT@", "" if fast else RSHUNT).replace("@SPAN@", "0.6n" if fast else "2.1n"))


def phases_deck(speed):
    period = 1 / CLOCK_HZ[speed]
    return (PHASES.replace("@PERIOD@", f"{period:.6g}").replace("@STOP@", f"{4 * period:.6g}")
            .replace("@FROM@", f"{2 * period:.6g}"))


# RUNNING

def run_deck(workdir, name, text):
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice stopped with {done.returncode} on {deck}; see {log}")
    if bad := re.search(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|\w+ = failed.*)$", text):
        raise MeasureError(f"{deck}: {bad[0].strip()}")
    return text


def figure(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"no figure {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def netlist_capacitors():
    """C1 to C5 and the x-node MIM and wire of each integrator, from the cells and the modulator's netlist."""
    def mim(text, name):
        found = re.search(rf"(?im)^{name}\s.*cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
        if not found:
            raise MeasureError(f"no cap_cmim {name} in the cells")
        width, length = float(found[1]), float(found[2])
        return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)

    cells = {name: (ROOT / f"cells/{name}.spice").read_text() for name in
             ("input_stage", "coupling_stage", "cbsc_integrator", "duiramp")}
    widths = re.findall(r"(?m)cbsc_integrator cxw=([\d.]+)u", cells["duiramp"])
    wire = re.search(r"(?m)^xwxp xp vss cparasitic c=([\d.]+)f", cells["cbsc_integrator"])
    if len(widths) != 2 or not wire:
        raise MeasureError("cells/duiramp.spice must give both integrators' cxw, and the integrator its x wire")
    cx = [CMIM_AREA * float(width) ** 2 + CMIM_PERIMETER * 4 * float(width) + float(wire[1]) * 1e-15
          for width in widths]
    return {"c1": mim(cells["input_stage"], "xc1p"), "c2": mim(cells["cbsc_integrator"], "xc2p"),
            "c3": mim(cells["coupling_stage"], "xc3p"), "c5": mim(cells["coupling_stage"], "xc5p"),
            "c4": mim(cells["cbsc_integrator"], "xc2p"), "cx_mim_wire": cx}


def cap_scale(header):
    """The corner's cap_cmim area capacitance over the nominal one, from the header's cap section."""
    found = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header)
    if not found:
        return 1.0
    text = Path(found[1]).read_text(errors="replace")
    section = re.search(rf"(?ims)^\.lib\s+{re.escape(found[2])}\b(.*?)^\.endl", text)
    value = section and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([\d.eE+*-]+)\s*$", section[1])
    if not value:
        raise MeasureError(f"no cap_carea in section {found[2]} of {found[1]}")
    return float(np.prod([float(factor) for factor in value[1].split("*")])) / CMIM_AREA  # as 1.1*1.5E-15


def measure(speed, workdir):
    if speed not in CLOCK_HZ:
        raise MeasureError(f"speed is fast or slow, not {speed}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (workdir / name).resolve():
            shutil.copyfile(source, workdir / name)
    header_text = (workdir / "header.spice").read_text()
    vdd = figure(header_text.replace(".param vdd", "vdd"), "vdd")
    temp = float(re.search(r"(?m)^\.temp\s+(\S+)", header_text)[1])

    # detector
    text = run_deck(workdir, "detector_delay", delay_deck(speed))
    count = len(X_SLOPES_V_PER_NS[speed])
    delays = [figure(text, f"delay_{index}") for index in range(count)]
    x_slopes = [figure(text, f"xslope_{index}") for index in range(count)]
    noise = figure(run_deck(workdir, "detector_noise", noise_deck()), "noise_uv") * 1e-6
    detector_input = figure(run_deck(workdir, "detector_input", DETECTOR_INPUT), "cin")

    # sources, ramp control and turn-off
    text = run_deck(workdir, "sources", sources_deck(speed))
    levels = [figure(text, f"level_{index}") for index in range(len(LEVEL_OFFSETS_V))]
    slopes_p = [figure(text, f"slope_p_{index}") for index in range(len(LEVEL_OFFSETS_V))]
    slopes_n = [figure(text, f"slope_n_{index}") for index in range(len(LEVEL_OFFSETS_V))]
    times_p = [figure(text, f"ramp_p_{index}") for index in range(len(LEVEL_OFFSETS_V))]
    times_n = [figure(text, f"ramp_n_{index}") for index in range(len(LEVEL_OFFSETS_V))]
    set_delay, turn_off = figure(text, "set_delay"), figure(text, "turn_off")
    preset_p, preset_n = figure(text, "preset_p"), figure(text, "preset_n")

    # array, quantizer and phases
    lsb = figure(run_deck(workdir, "array_lsb", array_deck()), "lsb_mv") * 1e-3
    offset = figure(run_deck(workdir, "quantizer", QUANTIZER), "offset")
    text = run_deck(workdir, "phases", phases_deck(speed))
    window = min(figure(text, "window_first"), figure(text, "window_second")) - set_delay

    order = np.argsort(x_slopes)
    if min(x_slopes) <= 0 or min(slopes_p + slopes_n) <= 0 or lsb <= 0 or lsb > 0.1 or window <= 0:
        raise MeasureError("a slope, the LSB or the ramp window came out of range")

    # capacitors, scaled to the corner's MIM
    caps = netlist_capacitors()
    scale = cap_scale(header_text)
    cx1, cx2 = (value * scale + detector_input for value in caps["cx_mim_wire"])
    params = BlockParameters(
        vdd=vdd, temp_c=temp, speed=speed, fs_hz=CLOCK_HZ[speed], output_levels_v=levels,
        slope_p_v_per_s=slopes_p, slope_n_v_per_s=slopes_n, preset_p_v=preset_p, preset_n_v=preset_n,
        delay_slopes_v_per_s=[x_slopes[i] for i in order], delay_s=[delays[i] for i in order],
        turn_off_s=turn_off, lsb_v=lsb, detector_noise_v=noise, quantizer_offset_v=offset, ramp_window_s=window,
        c1=caps["c1"] * scale, c2=caps["c2"] * scale, cx1=cx1, c3=caps["c3"] * scale, c4=caps["c4"] * scale,
        c5=caps["c5"] * scale, cx2=cx2, ramp_times_p_s=times_p, ramp_times_n_s=times_n,
        source={"corner": os.environ.get("SIGNOFF_CORNER", ""), "blocks": "ngspice decks in " + str(workdir),
                "capacitors": "cap_cmim sizes and x wire estimates of cells/*.spice; x nodes add the detector "
                              "input measured by ac, and leave out the switch junctions",
                "detector_noise": ".noise estimate integrated to 1 GHz", "detector_input_f": detector_input})
    params.check()
    return params


def cost(workdir):
    """(deck, Newton iterations, MOS devices) of every deck that measure ran."""
    found = []
    for log in sorted(Path(workdir).glob("*/run.log")):
        iterations, _ = log_figures(log)
        found.append((log.parent.name, iterations, mos_devices(log.with_name("run.sp"))))
    return found


if __name__ == "__main__":
    try:
        print(measure(sys.argv[1], sys.argv[2]).to_json())
    except (MeasureError, OSError) as error:
        print(f"block_parameters: {error}", file=sys.stderr)
        sys.exit(1)
