lugbiasfanout datasheet
=======================

lugbiasfanout is a bias fan-out hard macro for SKY130. It takes one 10 uA reference current into IN and sinks four matched copies of it at OUT1 to OUT4. Each output is a regulated cascode: a long-channel NMOS mirror device carries the current, a thick-oxide cascode above it gives the output, and a folded super-cascode booster holds the mirror drain near 250 mV by driving the cascode gate. The reference enters a fifth branch built exactly like an output and connected as a diode, so every mirror device sees the same gate and drain voltage. The macro needs no trim and powers down on the static pin EN.

The macro has no logic. EN drives the power-down switches through transistor-level inverters inside the power-down cell, so there is no Liberty view, no logic testbench and no place-and-route flow.

Sources of the figures
----------------------

Every figure in this datasheet names the run that made it and its source. All four leaf cells (the output array ``fanout_array``, the booster ``fanout_boost``, the bias generator ``fanout_bias`` and the power-down cell ``fanout_pd``) are drawn and extracted with their capacitance, and the wiring between them is an estimate until the macro's top cell is drawn. A figure marked *extracted cells* comes from such a simulation. A figure marked *model* comes from the behavioural model, which is fitted at each corner from block testbenches of the same netlists.

The runs are:

- ``signoff run signoff/fanout.toml``: every row of the specification at the five corners below (``make signoff``).
- ``make datasheet``: the curves and the model records, which the script ``scripts/datasheet.py`` draws and lists in ``runs/datasheet.md``. It runs ``signoff sim signoff/fanout.toml BENCH`` for the transfer, wakeup, loop, rout and model benches at the five corners and for the match bench with 30 samples at tt.
- ``make mismatch``: 200 mismatch samples at tt and 100 at each other corner on the extracted cells, recorded in ``runs/mismatch.md``.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 27 C
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
   * - ss_hot
     - slow
     - 1.62 V
     - 105 C
   * - ff_hot
     - fast
     - 1.98 V
     - 105 C
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C

Eleven further corners (fast devices at 1.62 V, slow devices at 1.98 V, both skewed processes, and resistors and capacitors against the devices) are run by ``make crossings`` and recorded in ``runs/crossings.md``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     - 0 V, also the substrate
   * - IN
     - current input
     - 10 uA reference into the pin. The pin sits at the gate voltage of the mirror.
   * - EN
     - static input
     - high (0.7 VDD or more): on. Low (VSS): powered down, with IN released. The powered-down current is taken with EN at VSS, and a low level above VSS adds the EN input's through current.
   * - OUT1 to OUT4
     - current sinks
     - 10 uA each, from 0.6 V to VDD - 0.3 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Least
     - Greatest
     - Note
   * - VDD
     - 1.62 V
     - 1.98 V
     -
   * - Temperature
     - -40 C
     - 105 C
     -
   * - Input current
     - 10 uA
     - 10 uA
     - The outputs copy it, and every figure is taken at it.
   * - Voltage at IN, set by the macro
     - 0.689 V (ff_hot)
     - 0.765 V (ss_cold)
     - model, mirror gate at 10 uA from the array testbench
   * - Output voltage
     - 0.6 V
     - VDD - 0.3 V
     -
   * - EN high
     - 0.7 VDD
     - VDD
     - rows enable_level_* of the sign-off run
   * - EN low
     - VSS
     - VSS
     - The powered-down current is taken with EN at VSS.
   * - Capacitance at IN
     - none
     - 1 pF
     - Every figure is taken with 1 pF on IN. More slows the wake-up and can keep the macro from waking (Integration, Reference source).
   * - Load on each output
     - none
     - 2 pF tested
     - The wake-up and loop testbenches load each output with 2 pF and a PMOS diode to VDD.

Electrical characteristics
--------------------------

Least, typical and greatest values over the five corners, from ``signoff run signoff/fanout.toml`` on the extracted cells unless the source says *model*. The output error is taken against the current that actually enters IN, over 0.6 V to VDD - 0.3 V at every output.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Least
     - Typical (tt)
     - Greatest
     - Limit
     - Source
   * - Worst output error, no mismatch
     - 0.0007 %
     - 0.0007 %
     - 0.0060 % (ff_hot)
     - at most 1 %
     - extracted cells, transfer bench
   * - Output error at 0.9 V, no mismatch
     - 0.0001 %
     - 0.0001 %
     - 0.0056 % (ff_hot)
     - at most 1 %
     - extracted cells, transfer bench
   * - Output-to-output mismatch sigma, OUT1 against OUT2 at 0.9 V
     -
     - 0.22 %
     -
     - at most 1 %
     - extracted cells, match bench, 30 samples at tt
   * - Error of one output against IN, mean less and plus three sigma
     - -0.81 % (OUT3, ff_cold)
     - -0.65 % to 0.59 %
     - 0.73 % (OUT3, ff_cold)
     - within 1 %
     - extracted cells, match bench, 30 samples at each corner
   * - Three-sigma error of one output against IN, worst output
     - 0.49 % (OUT2, ss_hot)
     - 0.58 %
     - 0.73 % (OUT3, ff_cold)
     -
     - extracted cells, make mismatch, 200 samples at tt and 100 at each other corner
   * - Output resistance, least over the output range
     - 1623 MOhm (ss_hot)
     - 5047 MOhm
     - 6230 MOhm (ff_cold)
     - at least 300 MOhm
     - extracted cells, rout bench at 10 Hz
   * - Wake-up to 1 % of the final current
     - 1.34 us (ff_hot)
     - 1.46 us
     - 1.86 us (ss_cold)
     - at most 2 us
     - extracted cells, wakeup bench
   * - Peak output current during wake-up
     - 15.8 uA
     - 17.4 uA
     - 19.4 uA (ff_cold)
     - at most 20 uA
     - extracted cells, wakeup bench
   * - Phase margin, booster loops
     - 81.9 deg (ff_cold)
     - 84.1 deg
     - 86.0 deg
     - at least 55 deg
     - extracted cells, loop bench
   * - Phase margin, rail follower
     - 67.7 deg (ff_cold)
     - 70.6 deg
     - 72.5 deg
     - at least 55 deg
     - extracted cells, loop bench
   * - Phase margin, input loop
     - 84.0 deg (ff_cold)
     - 85.6 deg
     - 87.3 deg
     - at least 55 deg
     - extracted cells, loop bench
   * - Overhead supply current at VDD
     -
     - 36.8 uA
     -
     - at most 60 uA at tt
     - extracted cells, supply bench
   * - Powered-down current, VDD and IN, outputs at 0.9 V
     -
     - 0.7 nA
     - 2.3 nA (ff_hot)
     - at most 200 nA at ff_hot
     - extracted cells, supply bench
   * - Model against transistors at 0.9 V
     - 0.00001 %
     - 0.00001 %
     - 0.00005 % (ss_hot)
     - at most 0.5 %
     - model bench
   * - Model's worst output error
     - 0.0008 %
     - 0.0008 %
     - 0.0061 % (ff_hot)
     - at most 1 %
     - model bench

Where the specification judges one corner only, that corner's value stands alone. ``runs/datasheet.md`` lists every row of the run with its least, typical and greatest value.

Output current and output resistance
------------------------------------

.. figure:: datasheet_transfer.png

   Output current and output error against output voltage at the five corners (extracted cells, ``signoff sim signoff/fanout.toml transfer``).

The outputs follow IN to within 0.006 % at every corner when there is no mismatch. The error grows slowly with output voltage, because the output resistance is finite, and is largest at ff_hot, where the power-down switches and the reference cascode's drain junction leak about 0.5 nA from IN that the mirror never sees.

.. figure:: datasheet_rout.png

   Output resistance against output voltage (lines: model, markers: extracted cells, rout bench at 10 Hz). The model gives the least of the four outputs.

The output resistance is lowest at 0.6 V, where the cascode has the least drain-source voltage and the booster must drive its gate highest, so its gain is lowest. It is least at ss_hot, where the booster's gain at its operating level falls to about 96. The model lies within 5 % of the macro's own Rout at 0.6 V and at VDD - 0.3 V at every corner (row model_rout, ``runs/datasheet.md``).

Accuracy and mismatch
---------------------

Mismatch, not the circuit's systematic error, sets the accuracy of the outputs. Each output is copied from MR, so its error against IN carries the threshold mismatch of its own mirror device and of MR, turned into current by gm/ID, and the input offsets of its booster and of booster R, turned into current by the mirror's drain conductance. The mirror devices are 800 um2 each at W/L=2, which keeps each output within 1 % of IN at three sigma at every corner without trim.

.. figure:: datasheet_mismatch.png

   Each output's error against IN at 0.9 V, tt (filled: model, 20000 samples; outline: extracted cells, match bench, 30 samples).

The rows accuracy_out1 to accuracy_out4 of the sign-off run judge each output's mean less and plus three sigma over 30 samples at every corner. The worst is -0.81 % (OUT3 at ff_cold). ``make mismatch`` runs more samples on the extracted cells, 200 at tt and 100 at each other corner (``runs/mismatch.md``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Three-sigma error of the worst output against IN (95 % interval)
     - Sigma of OUT1 against OUT2 (95 % interval)
     - Parts with all four outputs within 1 % (95 % interval)
   * - tt
     - 0.58 % (0.51 % to 0.66 %)
     - 0.18 % (0.17 % to 0.20 %)
     - 100 % (98.1 % to 100 %)
   * - ss_cold
     - 0.70 % (0.61 % to 0.86 %)
     - 0.23 % (0.20 % to 0.27 %)
     - 100 % (96.3 % to 100 %)
   * - ss_hot
     - 0.49 % (0.42 % to 0.60 %)
     - 0.16 % (0.14 % to 0.19 %)
     - 100 % (96.3 % to 100 %)
   * - ff_hot
     - 0.50 % (0.44 % to 0.61 %)
     - 0.17 % (0.15 % to 0.19 %)
     - 100 % (96.3 % to 100 %)
   * - ff_cold
     - 0.73 % (0.63 % to 0.89 %)
     - 0.24 % (0.21 % to 0.28 %)
     - 100 % (96.3 % to 100 %)

The cold corners are the worst because the mirror runs at a higher gm/ID there, which turns the same threshold mismatch into more current mismatch. The length-of-diffusion stress of the drawn array adds nothing measurable (row stress_shift, below 1e-7 %), because every mirror device has one finger at each position along its diffusion.

Wake-up and power-down
----------------------

.. figure:: datasheet_wakeup.png

   EN, VS and the output currents through power-down and wake-up, 2 pF and a PMOS diode on each output (extracted cells, ``signoff sim signoff/fanout.toml wakeup``).

The macro runs only while EN is high and a reference flows into IN. When either ends, the power-down cell enters the power-down state, and it releases the clamps 80 ns to 160 ns after both hold again, so every wake-up starts from a fully precharged charge aid.

With EN low the tie between IN and VGN opens, so IN is released and your reference source settles at its compliance and draws no current. The cascode gates are clamped first, VGN about 20 ns later and the mirror drains after that, so no output draws the mirror gate's charge at the power-down edge. Every mirror device, output cascode, booster and bias branch is then off, the reference cascode stays on and VS is held at VDD. The charge aid's capacitor is held at VDD. Outputs held anywhere in their range see only leakage.

When the macro wakes, the tie closes while the VGN clamp still holds, so the charge stored on IN drains to VSS. About 50 ns later the clamps let go and the charge aid shares its 8.2 pF with the 24 pF of mirror gate, which puts VGN 55 mV to 138 mV below its final value at the five corners (row wakeup_aid_margin, at least 20 mV). The mirror drains stay clamped for about 100 ns more, so the channel charge that the share draws lifts no drain. The reference current charges the rest, and the input settles as a cascoded diode. The bias generator, the rail follower and the boosters follow. Each output reaches 1 % of its final current within 1.86 us (ss_cold) and peaks at no more than 19.4 uA on the way (ff_cold). For 0.44 us (ff_cold) to 1.6 us (ss_hot) after release the reference-absent timer is held reset (figures of the schematic cell), while VGN rises from the share to its final value.

Each booster has a gate clamp, an lvt NMOS from its mirror drain to VGC, which is the mirror gate passed through a switch while the macro runs and floats in power-down. No mirror drain can then rise more than an lvt threshold above the mirror gate, which matters when the macro wakes on a rising supply before the bias generator works. In operation the clamps are off: their leakage moves an output by under 0.001 % at ff_hot.

.. figure:: datasheet_loop.png

   Loop gain and phase of output 1's booster loop and of the input loop at the five corners (extracted cells, ``signoff sim signoff/fanout.toml loop``).

Integration
-----------

Every figure in this section comes from a testbench of the sign-off run (extracted cells), as named, or from the sweeps of ``make edges`` (``runs/edges.md``), which were made on the schematic cells with the extracted array before the other cells were drawn.

Reference source
   Feed IN from a current source on VDD, such as a PMOS mirror, that stays in saturation with its output at 0.77 V, the highest voltage at IN. The testbenches use a pfet_01v8_lvt mirror (W=8, L=4) with 1 pF on IN. More capacitance at IN slows the wake-up beyond the specification's 2 us, and a few picofarads more can keep the macro from waking, because it powers down again before IN has settled. You can start the reference before or after EN. While no reference flows, the macro stays in its power-down state and a pull-down of 0.1 uA to 0.8 uA holds IN low. A reference that starts after EN wakes the macro within 1.95 us (row lateref_time), and one that stops for 10 us while running within 1.95 us of its return (row refloss_time), with no output above 19.4 uA and no mirror drain above VDD. A reference that stops for more than about 0.5 us to 2 us powers the macro down until it returns. Over references 0 to 1 ms late and losses of 0.5 us to 100 us every output was within 1 % 1.78 us or less after the reference started or returned, on the schematic cells (``runs/edges.md``).

Outputs
   Keep every output between 0.6 V and VDD - 0.3 V. An output that is left open or shorted to VSS does not disturb the others once it has settled (row stuck_outputs). While an output is pulled out of its range or released, the mirror gate moves and the other outputs leave the 1 % band until the input loop has settled. The booster loops were checked with 2 pF and a PMOS diode on each output. Other loads were not simulated.

Enable
   EN is a static input, high at 0.7 VDD or more and low at VSS. It passes a filter that is slow on both edges. A low pulse of 5 ns or less is ignored at every corner: after a 5 ns low pulse no output moves by more than 0.3 uA (row glitch_peak). A low pulse of 100 ns or more powers the macro down, and the clamps let go 80 ns to 160 ns after EN returns: after a 100 ns pulse every output is within 1 % 1.85 us after the pulse, and no output exceeds 19.5 uA (rows glitch_recovery_time and glitch_peak). Between 5 ns and 100 ns the outcome depends on the corner. Over pulses of 1 ns to 100 ns, and 100 ns pulses during a wake-up, no output exceeded 19.2 uA and every output was within 1 % 1.68 us or less after the pulse on the schematic cells (``runs/edges.md``).

Power-up
   You can tie EN high. While the supply is too low for your reference source to lift IN against the macro's pull-down, near 1.1 V to 1.3 V at ss_cold, the reference-absent hold keeps the macro powered down, and it then runs its ordinary wake-up. A supply ramp of 1 us, 10 us or 100 us with EN tied high puts no more than 19.6 uA into any output (row ramp_peak) and keeps every mirror drain at least 47 mV below VDD at the five corners (row ramp_drain, least at ss_hot on a 100 us ramp), and after a 10 us ramp the outputs settle within 0.006 % (row supply_ramp). Ramps of 1 us to 1 ms kept the same bounds on the schematic cells (``runs/edges.md``). At the fs crossing corners a 100 us ramp lifts a mirror drain up to 111 mV above VDD (``runs/crossings.md``), which is open.

Behavioural model
-----------------

The Python model in ``model/`` gives each output's current as

.. math::

   I_k(V) = g_k \frac{1 + \delta_k}{1 + \delta_R}\left(1 + \frac{x_k - x_R}{r_{o,m} I_M}\right)(I_{IN} - I_{leak})
            + \int_{V_{IN}}^{V} \frac{dv}{R_{out,k}(v)} + I_{db,k}(V)

with :math:`R_{out} = r_{o,c}\,(1 + r_{o,m}\,(g_{m,c}\,(1 + A) + g_{mb,c})) + r_{o,m}`. Here :math:`g_k` is the mirror gain with equal gate and drain voltages, :math:`\delta` the relative current mismatch of each mirror device, :math:`x` each booster's input offset, :math:`I_{leak}` the current that enters IN but never reaches the reference device, :math:`V_{IN}` the voltage at IN, :math:`A` the booster's low-frequency gain at the cascode gate voltage that each output needs, and :math:`I_{db}` the cascode's drain-to-bulk current.

Mismatch follows the PDK's form. The threshold of each mirror device deviates with a sigma of :math:`A_{VT} / \sqrt{W L}`, and the model turns that into :math:`\delta` through the device's gm/ID from the array testbench, so the same :math:`A_{VT}` holds at another device size or bias. Each booster's input offset is scaled by the area of its input device in the same way. Each output's sigma against IN, and the covariance between outputs that share MR and booster R, are taken from the current equation above.

The model bench (``signoff sim signoff/fanout.toml model --corner CORNER``) fits every parameter again at each run from three block testbenches under ``benches/model/``: the array with its mirror drains and cascode gates set by the testbench, one booster beside the bias generator and the power-down cell, and 64 mismatch units of the array and of the booster. It then simulates the whole macro with its outputs at 0.6 V, 0.9 V and VDD - 0.3 V, with a 1 mHz AC signal on the outputs at the two ends, and 30 copies of the macro in one deck, each drawing its own mismatch. The model is held against them in five rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_agreement
     - worst output current against the macro's at 0.9 V
     - at most 0.5 %
   * - model_accuracy
     - model's worst output error against IN, 0.6 V to VDD - 0.3 V
     - at most 1 %
   * - model_error_gap
     - model's output error against the macro's, every output at the three levels
     - at most 5 ppm of IN
   * - model_rout
     - model's Rout against the macro's, every output at 0.6 V and VDD - 0.3 V
     - within 15 %
   * - model_sigma
     - model's sigma of an output against IN over the sigma of the 30 copies, for the output least likely under the model
     - 0.7512 to 1.4657

The 5 ppm limit lies well above the model's own gap and below that of a model which leaves out either of its two systematic terms. Without its gain error (the mirror gain and the current that IN loses before MR), a copy of the model misses by 33 ppm at ss_hot and 51 ppm at ff_hot, and without its Rout term by 9 to 16 ppm at every corner. The model_sigma band holds 95 % of the worst of the four outputs' ratios when 30 samples are drawn from the model's own sigma (chi-square with 29 degrees of freedom, taken at 98.73 % for each output). A single output's 95 % band is 0.7964 to 1.3443.

The figures below come from the model bench in ``make datasheet`` (``signoff sim signoff/fanout.toml model --corner tt,ss_cold,ss_hot,ff_hot,ff_cold``), with every leaf cell extracted (``runs/datasheet.md``).

.. list-table::
   :header-rows: 1

   * - Corner
     - A_VT (mV um)
     - gm/ID of MR (1/V)
     - Error gap (ppm)
     - Rout deviation (%)
     - Sigma ratio
   * - tt
     - 3.204
     - 9.55
     - 0.25
     - 2.1
     - 0.846
   * - ss_cold
     - 3.214
     - 11.30
     - 0.94
     - 2.8
     - 0.849
   * - ss_hot
     - 3.197
     - 8.20
     - 1.17
     - 4.3
     - 1.235
   * - ff_hot
     - 3.188
     - 8.25
     - 0.26
     - 2.3
     - 0.844
   * - ff_cold
     - 3.206
     - 11.37
     - 0.32
     - 3.6
     - 0.839

The fitted A_VT stays within 1 % over the corners while gm/ID changes by 39 %, as the PDK's form expects. The sigma ratio is the model's sigma over that of one set of 30 fixed-seed macros, so it moves whenever the netlist gains or loses a device: it lies between 0.84 and 1.24 with the cells extracted, inside its 95 % band. The 200 samples of ``make mismatch`` at tt give 0.171 % to 0.185 % for the four outputs against IN, where the model gives 0.166 %.

The fitted parameters are written to ``model.json`` in the run's folder, with the macro's currents, output resistance and samples beside them, and ``fanout_model.from_record`` rebuilds the model from that file for your own system simulations.
