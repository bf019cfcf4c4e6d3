"""Offset bench: trim code chosen at 27 C and 1.8 V, offset measured at the corner."""

import os
import subprocess
import sys

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
STEP_MV = 0.5
MID_CODE = 16
VCM = 0.9
SERVO_GAIN = 100
LARGEST_MV = 50.0
CM_BAND = 0.2

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

DECK = """* Lahmon offset: integrator 1 in DC with both DACs in rz
.include {header}
.include {netlist}
.include {root}/spice/integ1.spice
.include {root}/spice/integ2.spice
.include {root}/spice/wires.spice

.param supply={{vdd}}
.param b4=1 b3=0 b2=0 b1=0 b0=0

vsup vdd 0 {{supply}}
vrefp vrefp 0 {{vrefp}}
vrefn vrefn 0 {{vrefn}}
iib vdd ibias 5u
rib vdd ibias 10meg
rpd 0 pd 1k
xbias vdd 0 ibias vrefp vrefn vcm ib_ota1 ib_ota2 pd pdb bias

* INPUT SERVO
* Integrator 1 inverts, so feeding its output to the input with positive gain closes a
* negative loop at DC; the input then settles at the offset.
vcmhost cmhost 0 {{vcm}}
ediff diff 0 int1p int1n {servo}
einp inp_host cmhost diff 0 0.5
einn inn_host cmhost diff 0 -0.5
rinp inp_host vinp 100
rinn inn_host vinn 100

* TRIM CODE
vt4 t4 0 {{b4*supply}}
vt3 t3 0 {{b3*supply}}
vt2 t2 0 {{b2*supply}}
vt1 t1 0 {{b1*supply}}
vt0 t0 0 {{b0*supply}}
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* BOTH DACS HELD IN RZ
vhi hi 0 {{supply}}
rrz hi rz 1k
rrzb 0 rzb 1k
rup 0 up 1k
rupb hi upb 1k
rdn 0 dn 1k
rdnb hi dnb 1k

xint1 vdd 0 vinp vinn dac1p dac1n int1p int1n vcm ib_ota1 trim4 trim3 trim2 trim1 trim0 pd pdb integ1
xint2 vdd 0 int1p int1n dac2p dac2n int2p int2n vcm ib_ota2 pd pdb integ2
xdac1 vdd 0 vrefp vrefn dac1n dac1p up upb dn dnb rz rzb dac_sw
xdac2 vdd 0 vrefp vrefn dac2p dac2n up upb dn dnb rz rzb dac_sw

.control
{runs}
.endc
.end
"""

RUN = """alterparam supply={supply}
alterparam b4={b4}
alterparam b3={b3}
alterparam b2={b2}
alterparam b1={b1}
alterparam b0={b0}
reset
option temp={temp}
op
echo "{name} $&v(diff) $&v(int1p) $&v(int1n)"
destroy all
"""


def bits(code):
    return {f"b{k}": (code >> k) & 1 for k in range(5)}


def run_deck(folder, plan):
    """plan: list of (name, code, temp, supply); returns {name: offset in mV}."""
    runs = "".join(RUN.format(name=name, temp=temp, supply=supply, **bits(code))
                   for name, code, temp, supply in plan)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=os.getcwd(), servo=SERVO_GAIN, runs=runs)
    with open(os.path.join(folder, "offset.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1200)
    with open(os.path.join(folder, "offset.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see offset.log")
    return parse(result.stdout, [name for name, *_ in plan])


def parse(text, names):
    """Offsets in mV from lines 'name vdiff int1p int1n'; every name once, OTA1 out of the rails."""
    offsets = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] not in names:
            continue
        if fields[0] in offsets:
            raise RuntimeError(f"{fields[0]} reported twice")
        try:
            vdiff, outp, outn = (float(field) for field in fields[1:])
        except ValueError:
            raise RuntimeError(f"unreadable result: {line!r}") from None
        if abs(vdiff) * 1e3 > LARGEST_MV or abs((outp + outn) / 2 - VCM) > CM_BAND:
            raise RuntimeError(f"{fields[0]}: the servo did not settle ({line.strip()})")
        offsets[fields[0]] = vdiff * 1e3
    missing = [name for name in names if name not in offsets]
    if missing:
        raise RuntimeError(f"no result for {', '.join(missing)}")
    return offsets


def nearest_code(offset_mv):
    """Code that cancels an offset measured at code 16; the offset falls as the code rises."""
    return min(31, max(0, MID_CODE + round(offset_mv / STEP_MV)))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDD"])

    # FIRST GUESS AT 27 C AND 1.8 V
    first = run_deck(folder, [("trim_16", MID_CODE, TRIM_TEMP, TRIM_VDD)])
    guess = nearest_code(first["trim_16"])
    candidates = sorted({max(0, guess - 1), guess, min(31, guess + 1)})

    # NEIGHBOURS AT 27 C, THEN THE CORNER
    codes = sorted(set(candidates) | {15, 16, 17})
    plan = [(f"trim_{code}", code, TRIM_TEMP, TRIM_VDD) for code in codes]
    plan += [(f"corner_{code}", code, temp, supply) for code in codes]
    offsets = run_deck(folder, plan)

    # The second deck must see the same mismatch sample as the first.
    if abs(offsets["trim_16"] - first["trim_16"]) > 1e-3:
        raise RuntimeError(f"code 16 gave {first['trim_16']:.4f} mV, then {offsets['trim_16']:.4f} mV")

    code = min(candidates, key=lambda c: abs(offsets[f"trim_{c}"]))
    print(f"trimmed_mv = {offsets[f'corner_{code}']:.4f}")
    print(f"untrimmed_mv = {offsets['corner_16']:.4f}")
    print(f"code = {code}")
    print(f"step_trim_mv = {(offsets['trim_15'] - offsets['trim_17']) / 2:.4f}")
    print(f"step_corner_mv = {(offsets['corner_15'] - offsets['corner_17']) / 2:.4f}")
    print(f"residual_trim_mv = {offsets[f'trim_{code}']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a bench that can't finish must fail its rows
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
