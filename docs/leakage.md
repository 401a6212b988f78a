# The stack-leakage model, re-derived for SG13G2

The model of "Subthreshold leakage model for pass-transistor logic" (its
equations (1)-(6), Tables 1 and 2: pass-transistor MUX2 styles at 130 nm,
100 C) applied to our MUX2 and MUX2I cells and the kit's `sg13g2_mux2_1`,
with every parameter fitted to single `sg13_lv_nmos` / `sg13_lv_pmos`
devices. This page derives it and says
where SG13G2 breaks its assumptions; [reports/leakage.md](../reports/leakage.md)
(written by `make`) holds every number: the fitted parameters, the equations
evaluated with them, the model against ngspice per vector.

| step | script | what |
|---|---|---|
| fit | `bench/leakfit.tcl` | eq. (1) fitted per device type and per width the cells use |
| simulation | `bench/leaksim.tcl` | ngspice DC operating point of the extracted cell, every vector, every terminal of every device metered |
| model | `bench/leakmodel.tcl` | the extracted netlist and the fit, nothing of the cell's simulation |
| report | `bench/leakreport.tcl` | Tables 1 and 2 redone, where the model misses, the 25 C Liberty cross-check |
| gate | `tests/leakcheck.tcl` | the model within its stated error on every MUX2 cell at tt 100 C (planted: a device's width doubled in the model's input) |
| gate | `tests/leaklib.tcl` | every leakage_power of our MUX2 cells within 5 % of this run's operating points at tt 25 C (planted: one value 10 % off) |

## 1. The device law

Subthreshold current of one device (an NMOS; a PMOS is its mirror: every
voltage measured from the other rail), eq. (1):

    I = I0 W exp((Vgs - Vth0 + eta Vds - gamma Vsb) / (n VT)) (1 - exp(-Vds / VT))

VT = kT/q, n the subthreshold swing factor, eta the DIBL coefficient, gamma
the body effect (linearised), I0 the current per width at Vgs = Vth0.

**The fit.** One ngspice run per condition sweeps, for every width the cells
use, Vgs, Vds and Vsb over a grid and meters the source (the channel current
is the source's less its value at Vds = 0: the source junction's and the
overlap's current, which would otherwise bend the law where the channel is
weak). Per width, n, eta and gamma are the least squares of ln I over the
region where a cell's off devices work (Vgs a little below and above 0, Vds
up to VDD, Vsb up to a few tens of mV), with the law held exactly to the off
device's current at Vgs = 0, Vds = VDD, Vsb = 0 (where most of a cell's
leakage flows). Vth0 is the linear extrapolation at the largest gm (Vds =
50 mV); only I0 W exp(-Vth0 / nVT) enters the currents, so I0 follows from
it. The parameters are per width because SG13G2's narrow devices differ (a
0.15 um device does not leak 0.15/0.24 of a 0.24 um one); a width between
two fitted ones (the planted fault's) takes parameters interpolated in W.

## 2. Stacks: equations (2) to (6)

A device at the top of an off stack (drain at VDD, gate at 0, source on the
stack node at sum Vj): Vgs = -sum Vj, Vds = VDD - sum Vj, Vsb = sum Vj in (1),
which is eq. (2):

    I = I0 W exp((-sum Vj - [Vth0 - eta (VDD - sum Vj) + gamma sum Vj]) / (n VT))

A device lower down, with Vi across it and sum Vj below it, is eq. (3): DIBL
on its own Vi and the drain term kept:

    I = I0 W exp((-sum Vj - [Vth0 - eta Vi + gamma sum Vj]) / (n VT)) (1 - exp(-Vi / VT))

**Two off devices in series** (the stacks of our CMOS MUX2/MUX2I cells and
the kit's mux2): the top device T (width WT) over the node x, the bottom
device B (WB) on the rail. The same current flows through both, eq. (2) =
eq. (3), and taking logarithms:

    x (1 + 2 eta + gamma) = eta VDD + n VT ln(WT / WB) - n VT ln(1 - exp(-x / VT))      (exact)

- **Eq. (4)** assumes x >> VT and drops the last term:
  `x = (eta VDD + n VT ln(WT / WB)) / (1 + 2 eta + gamma)`.
- **Eq. (6)** keeps the bottom term, linearised, `1 - exp(-x/VT) ~ x/VT`:
  `(1 + 2 eta + gamma)/n (x/VT) + ln(x/VT) = eta VDD/(n VT) + ln(WT/WB)`.
  (The reference writes C = 1 + eta + gamma and a term ln(V_above/VT): its
  bottom node lies under a second stack node, whose own device's drain term
  it linearises too. Above our bottom nodes there is VDD: the top device's
  drain term is 1, and the DIBL of both devices counts, hence 2 eta.)
- **Eq. (5)**, a node under several devices whose voltages above differ
  (not reducible to series-parallel), sums the devices above:
  `x = n VT ln(sum_above W e^(eta V_above / nVT) / W_below) / (1 + eta + gamma)`.
  No node of our cells is of this kind (every stack node has one device
  above and one below); the implementation's closed form sums the devices
  above and below all the same.

With widths of different parameters each W becomes I0 W exp(-Vth0 / nVT),
and n, eta, gamma are the upper device's. The stack's current is eq. (2) at
that x; against one off device of the same width it is
`exp(-x (1 + eta + gamma) / (n VT))`, the stack factor (reports/leakage.md
evaluates it with the fitted numbers).

**A level passed weakly.** The reference (its Fig. 4) puts a 1 passed
through an on NMOS at VDD - Vth. In DC there is no load but leakage: the
node rises until the passing device, in subthreshold itself, carries just
what the off device under it leaks. The same balance with the passing
device's gate at VDD instead of 0 gives

    x (1 + 2 eta + gamma) = VDD + eta VDD + n VT ln(WP / WB)

(x >> VT holds here). The off device under it sees Vds = x, not VDD. A 0
passed through a PMOS is the mirror. Such nodes are every CMOS stack's
inner node when its outer device is on.

**The model as implemented** (bench/leakmodel.tcl), per vector:

1. Switch level: from VDD, ground and the inputs, every node's level and
   strength through the on devices (an NMOS passes a 0 strongly and a 1
   weakly, a PMOS the opposite), until the gates' levels settle. A strong
   node sits on its rail.
2. The other nodes (weak levels, nodes inside off stacks) take the voltage
   at which the eq. (1) currents into them add up to zero. `exact`: eqs.
   (2)/(3) as they stand, each node by bisection (the inflow falls as the
   node rises), all nodes in turn until none moves. `closed`: eq. (4) with
   the gate terms above; `eq6`: eq. (6) at stack nodes next to the rail. The
   report shows all three; Tables 1-2 and the gate use `exact`.
3. The current that leaves the strongly-high nodes (VDD, the inputs at 1 and
   the nodes strongly tied to them) is the cell's total: in a
   pass-transistor cell the inputs at VDD feed part of the leakage, so the
   supply pin alone is not the power (VDD x total is). The off devices
   joined by nodes that no on device touches form the stacks that carry it.
4. The terms that are not subthreshold (section 3), from the same single
   devices.

## 3. Where SG13G2 breaks the assumptions

- **V_dd >> V_i** holds: stack nodes sit at tens of mV.
- **V_i >> V_T** does not: at 100 C a stack node sits at one to two VT
  (reports/leakage.md, the node table of section 6), where
  `-ln(1 - exp(-x/VT))` is not small. Eq. (4) puts the node too low and the
  stack's current too high; the linearisation of eq. (6) is no better, for
  `1 - e^-u ~ u` needs u << 1. Solving eq. (3) as it stands costs nothing in
  Tcl, so the model does; the report gives the closed forms' error.
- **One eta, one gamma.** SG13G2's DIBL is not linear in Vds (stronger at
  small Vds) and its body effect is not linear in Vsb; the fit's residual
  over the whole grid shows it. The law is fitted where the off devices work
  and held exact at the single off device. A weakly passed 1 is where it
  strays: the passing device's source sits near 1 V of body bias, where the
  linear gamma overstates the body effect, so the model puts that node lower
  than ngspice does; the off device under it sees that only through DIBL,
  a few per cent of its current.
- **Not only subthreshold.** The reference's 130 nm process leaked by
  subthreshold alone. SG13G2's thin oxide tunnels: an on channel VDD away
  from its gate, and the overlap of an off gate VDD away from a terminal;
  its junctions leak, a PMOS diffusion at 0 V in its n-well most (the
  gate-edge part, whatever the gate does: a PMOS with its gate and both
  terminals at 0 leaks there too), plus GIDL. Section 2 of the report
  measures them per width on the off and on single devices; the model adds
  them per terminal: a terminal reverse-biased by VDD (NMOS high, PMOS low)
  its junction, the same terminal VDD away from an off gate the overlap's
  tunnelling, an on channel VDD away from its gate the gate's tunnelling,
  each counted from the high node that feeds it. At tt and ff these are
  mostly a few per cent of a cell's leakage, more in a vector whose
  subthreshold leakage is small; at ss, where the subthreshold current
  falls an order of magnitude and the junctions do not, they are a large
  share of every vector and most of some. The report's section 6 gives the
  subthreshold-only model's error beside ngspice's own share of these
  currents: that is the missing term.
- **Isolated off devices in pass-transistor logic** (the reference's
  section 3) holds for CPL, DPL and the transmission-gate MUX2I: every off
  device of theirs stands alone between two driven nodes.

## 4. The Liberty's leakage

views/char.tcl's leakage_power is VDD x the current drawn from the high
level at a DC operating point with tight tolerances: the supply pin's and
that of the inputs held at VDD (their gate current, which the driver feeds
and which the kit's Liberty counts too; in a pass-transistor cell it is a
large share). bench/leaksim.tcl measures the same total by its own deck at
tt 25 C (report section 7, within 5 % of every vector's value); the report
also gives the inputs' part.
