Primitive library
=================

pencillayout draws its analog primitives for the IHP SG13G2 kit as Python
functions. Each function takes sizes, places the kit's own SG13_dev PCells
(npn13G2, rppd, cmim, sg13_lv_nmos and sg13_lv_pmos) as leaves, and draws the
arrangement, dummies, wiring, guard ring and port labels around them. It
returns a ``klayout.db.Cell``. Every size in the sweep below is a cell of its
own, with a layout script in ``layout/``, a hand-drawn schematic in ``xschem/``
and an entry in ``signoff/primitives.toml``, so DRC, LVS and extraction run on
every one of them in every CI run.

Drawing a cell
--------------

A layout script runs under KLayout with the kit's PCell library loaded. The
Makefile starts each script as ``klayout -zz -r layout/CELL.py`` with
``KLAYOUT_PATH`` at the kit's ``libs.tech/klayout`` and a ``TMPDIR`` of its
own, because the kit's PCell code writes a fixed file name there.

.. code-block:: python

   from pencillayout import build, leaves
   from pencillayout.primitives.hbt_pair import hbt_pair_cn

   layout = leaves.new_layout()
   build.write(hbt_pair_cn(layout, "stage_pair", 1, units=3))

``build.write`` writes ``build/gds/NAME.gds``. Sizes are integers in nm. Every
generator refuses a size outside its range with a ``ValueError`` that names
the parameter and the range, for example ``units must be 4 to 32, got 36``.

Every port is a text label on its metal with datatype 25, in the top cell, as
``signoff`` expects. A port that is a ring (``SUB``) is labelled on the ring.

Guard ring
----------

``guard_ring(layout, name, inner_width, inner_height)`` draws a lone closed
ptap ring: Activ under pSD, one contact row along all four sides and Metal1
over its whole length, labelled ``SUB``. ``inner_width`` and ``inner_height``
are whole nm from 2000 to 500000 on the 5 nm drawing grid, because the ring's
corners land on them. Any other value, a float or text included, is refused
with a message that names the parameter.
Inside the other generators the ring is drawn by ``guard_ring.ring_around``,
800 nm clear of the contents.

.. image:: images/guard_ring_s.png
   :width: 60%

Ballasted HBT arrays
--------------------

``hbt_array_eb(layout, name, fingers, ballast_width=1000, ballast_length=1660)``
places npn13G2 fingers (one 0.07 x 0.9 um emitter each) at a pitch of 6.3 um,
where their substrate ties abut, and puts an rppd ballast in each emitter. The
ballasts sit in one row under the fingers with a shorted dummy strip at each
end, and Metal2 fan-in tracks carry each emitter to its strip.
``hbt_array_bb(layout, name, fingers, ballast_width=500, ballast_length=45000, ballast_strips=3)``
puts the ballast in each base instead and joins the emitters on Metal2. Each
base ballast is folded into ``ballast_strips`` rppd strips in series under its
finger, so the default ballast is three 0.5 x 45 um strips (69.8 kohm).

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``fingers``
     - 2 to 16
   * - ``ballast_width``
     - 500 to 5000 nm, a multiple of 10 nm
   * - ``ballast_length``
     - 500 to 50000 nm, a multiple of 10 nm
   * - ``ballast_strips``
     - 1 or 3, ``hbt_array_bb`` only

The ports are C, B and E, and SUB on the ring. The emitter or base of finger
k is labelled ``EFk`` or ``BFk``, so that a bench can probe each finger on the
extracted netlist.

.. image:: images/hbt_array_eb_x4.png
   :width: 80%

.. image:: images/hbt_array_bb_x4.png
   :width: 80%

The emitter ballast is 499 ohm, which drops 250 mV at 0.5 mA a finger. A base
ballast degenerates a finger only through its bias drop, IC R / beta, and the
current gain of the npn13G2 spreads widely over the corners. The fast corner,
with the highest gain and the lowest rppd sheet, therefore sets the size of the
ballast, and the slow corner sets the largest drop that you must allow for at B.

.. list-table::
   :header-rows: 1

   * - corner
     - current gain at 0.5 mA, 85 C
     - default ballast
     - drop at 0.5 mA
   * - tt
     - 507
     - 69.8 kohm
     - 69 mV
   * - slow
     - 286
     - 76.7 kohm
     - 134 mV
   * - fast
     - 949
     - 62.9 kohm
     - 33 mV

The kit draws the area of each npn13G2 with a 10% sigma. Without a ballast, a
finger current follows its area, and the worst of four fingers, taken as mean
plus 3 sigma, lies about 2.6 sigma of a finger above the mean (26%). A finger
holds its own current against the spread with a voltage D of about 45 mV at
85 C. By hand, D is n VT (31 mV, or 36 mV with the high-injection knee) plus
10 to 17 mV across the emitter resistance, less about 6 mV of self-heating,
and a schematic run gives 43 to 53 mV. A bias drop Vd cuts the spread of each
finger to D / (D + Vd) of the area sigma. The ``bb_share`` row allows 20% over
20 samples, and the ballast is sized for about 15% over 200 samples to leave
room for the sampling error of 20 samples. That needs a spread of 0.58 of the
area sigma, so a drop of at least 33 mV at the fast corner. The first 10.4
kohm ballast dropped 5 mV there and read 21.9% over 200 samples.

Note that the kit scales the saturation and base currents of a finger
together, so the current gain has no spread from finger to finger in
simulation. In silicon a gain mismatch adds Vd / (D + Vd) of its own sigma to
the finger current, which is about 0.4 of it at the fast corner and 0.7 at the
slow corner. Use the emitter-ballasted array where the current share matters,
because it holds the worst finger under 5% (mean plus 3 sigma) in a quarter of
the area.

HBT pairs
---------

``hbt_pair_cc(layout, name, fingers, ratio=1)`` draws two npn13G2 devices, A
and B, in common-centroid order with a dummy at each row end: AB for one
finger a side, ABBA for two, and ABBA over BAAB for four. With a ratio of 8 or
24 (one finger only), A is the single unit at the centre of a 3 x 3 or 5 x 5
block of B units, as the PTAT core needs. The ports are CA, BA, EA, CB, BB, EB
and SUB.

``hbt_pair_cn(layout, name, fingers, units=None)`` adds a neutralising
capacitor from each collector to the opposite base and joins the emitters in
E. Each capacitor is ``units`` npn13G2 units with base and emitter tied, so it
is a base-collector junction that follows the HBT corner. The default is three
units a finger, which gives 5.59 fF a side at zero bias by the model card and
6.3 fF on the extracted ``hbt_pair_cn_x1``. The units are mirrored about the
pair (``D KB KA KB A B KA KB KA D`` for one finger), and every unit is inside
the ring.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``fingers``
     - 1, 2 or 4
   * - ``ratio``
     - 1, 8 or 24, and 8 or 24 only with one finger
   * - ``units``
     - 1 to 24, a multiple of 2 for four fingers (two rows)

Rows alternate upright and mirrored, so that their substrate ties abut and two
rows share the channel between them. Metal2 tracks run over the ties, with
Metal1 drops from collectors and bases and Metal3 drops from the emitters. The
A and B nets take mirrored tracks in the two halves of the row and cross over
at the centre line. The first drawing of ``hbt_pair_cn_x1``, with the tracks
next to the emitter pads and no crossover, gave side A 0.98 fF more than side
B. The drawn cell gives under 0.001 fF (runs of the ``cn_cap`` bench at the
typical corner while the cell was drawn).

Every terminal of a dummy is tied to the ring, the collector by a Metal1
strip at the height of the collector strip, drawn like the base tie, so that
the end devices have a collector beside them that drains stray carriers.
``signoff extract`` takes about 2 s for each of the seven pair cells. LVS
drops a device whose terminals all sit on one net, so the dummies are counted
by ``tests/test_hbt_pair.py`` instead, which compares the npn13G2 instances in
each built pair with the generator's arrangement. The tie leaves the
capacitance on the collectors of ``hbt_pair_cn_x1`` as it was (18.441 fF on
collector A at the typical corner with the collectors open and tied alike,
from the earlier AC form of the ``cn_cap`` bench with the pair biased).

The ``cn_cap`` bench takes each capacitance from the 1 GHz component of the
current that a 1 mV sine drives through it, in a transient that starts from
the known DC state with ``uic``. Every device of the bench has its
base-emitter junction at zero bias, and ngspice does not find the operating
point of such an npn13G2 at 24 C and above by its first Newton solve. The
self-heating model then hands a NaN temperature to the gmin-stepping fallback,
which failed in about 3 of 1000 mismatch samples at 27 C and 85 C however the
solver options were set. The transient needs no operating point and converged
in all 1,260 runs tried (two draws of 200 samples at three corners, and the 60
runs of the sign-off). It reads the same neutralising capacitance as the
earlier AC bench, 6.2980 against 6.2979 fF at the typical corner. The
collector figure is 0.45 fF lower (17.99 against 18.44 fF), because the pair
now sits at zero bias too rather than at 0.25 mA a side.

.. image:: images/hbt_pair_cc_x4.png
   :width: 80%

.. image:: images/hbt_pair_cc_r8.png
   :width: 80%

.. image:: images/hbt_pair_cn_x1.png
   :width: 100%

Stage pair
----------

``hbt_pair_nx(layout, name, unit_emitters=3, replica=True)`` is the
neutralised pair drawn for the detector's limiting stage, with the least
capacitance on its collectors and bases. Each junction capacitor is a single
npn13G2 of ``unit_emitters`` emitters with base and emitter tied, because its
cbco, cjc and cjep scale with the emitters while its collector-substrate
junction grows only as Nx^0.8. The order is ``R KB A B KA D``: each unit
stands beside the device whose base it shares, so the two bases are short
Metal1 straps, and collector A runs on one Metal2 track from A to KA and
collector B on a second track, 1 um higher, from KB to B. R is a replica of
one side with its own ports for a tail mirror, and without it a dummy takes
its place. The ports are CA, BA, CB, BB, E, CR, BR, ER and SUB.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``unit_emitters``
     - 1 to 6
   * - ``replica``
     - True or False

Against ``hbt_pair_cn_x1``, whose tracks run side by side over ten devices,
the extracted ``hbt_pair_nx3`` has 1.18 fF from collector A to the substrate
(2.77 fF) and 0.41 fF between the collectors (2.28 fF), and 1.41 fF from base
A to the substrate (3.30 fF) and none to speak of between the bases
(2.60 fF), by ``signoff extract`` on commit 7134c0d.

The kit gives each npn13G2 its 10% area sigma whatever its emitters, so one
unit of three emitters matches worse than three single units. The rows of
``hbt_pair_nx3`` from the ``nx_cap`` bench, whose deck is that of ``cn_cap``
with the replica's terminals held too:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``nx3_side_a``
     - 5.0 to 7.5 fF
     - 6.100
     - 6.481
     - 5.706
   * - ``nx3_side_b``
     - 5.0 to 7.5 fF
     - 6.093
     - 6.474
     - 5.699
   * - ``nx3_difference``, mean +- 3 sigma of 20 samples
     - +-3.5 fF
     -
     - -2.43 to 2.25
     -

The side rows are from ``signoff sim signoff/primitives.toml nx_cap`` on
commit b7a58a7, the difference from its 20 samples at slow. 200 samples (seed
6101) gave 3 sigma of 2.35 to 2.45 fF at the three corners, against
0.1 x 5.59 x sqrt(2) = 0.79 fF of sigma by hand. The schematic reads
5.5876 fF a side, three times the 1.8625 fF of one emitter at zero bias
(``tests/test_hbt_pair_nx.py``).

Rectifier triplet
-----------------

``hbt_rect(layout, name, units)`` draws the emitter-coupled rectifier of a
detector tap. Two input devices A and B and a reference device R of ``units``
units share one emitter, and every device is an npn13G2 of one emitter. A and
B stand side by side at the centre of one row with half of the reference
units on either side, so the centroid of A and B lies on that of R
(``D R R A B R R D`` for four units). Each dummy has every terminal on SUB. The
row is routed by the pair router, with the collector tracks on one side of the
row and the base and emitter tracks on the other. The sweep cells are
``hbt_rect_x2``, ``_x4`` and ``_x8``, and the detector's tap places a four-unit
cell.

.. code-block:: python

   from pencillayout.primitives.hbt_rect import hbt_rect

   build.write(hbt_rect(layout, "tap_rectifier", 4))

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``units``
     - 2, 4 or 8 (a whole number)

.. list-table::
   :header-rows: 1

   * - port
     - net
   * - C
     - collectors of A and B
   * - BA, BB
     - bases of A and B
   * - CR, BR
     - collector and base of R
   * - E
     - the common emitter
   * - SUB
     - the ptap ring and every terminal of the dummies

With every base at one level, A and B carry 2 / (2 + n) of the tail: 50%,
33.3% and 20% for two, four and eight units. They carry almost all of it once
one input is a few VT above the others, so a tap passes a standing current of
2 / (2 + n) of its tail that the detector must subtract. Base current of R
through a common-mode network lowers R's base and raises the share, to 33.7
to 35.6% in ``logdet_tap``.

The base tracks of A and B lie outermost on their side of the row, so that a
wire from outside the cell reaches them without crossing another track. Each
base carries 0.82 fF of wiring in every size, 0.22 fF of it to E, most of it
where the device's own emitter pad lies over its base strip, and 0.07 fF to
BR, whose track the base drop crosses. With the input tracks innermost, as
drawn before commit 7688372, a base carried 0.59 fF in the cell, but an input
had to reach its track on a riser over the BR and E tracks, and the detector
tap came out 0.13 fF higher on each input that way. The collector C carries
1.59 fF. These figures are Magic's, summed from the extracted netlists with
``python3 -m pencillayout.measure.netcap build/extracted/CELL.spice BA BB C``
on commit 7688372. ``signoff extract`` takes about 1 s for each of the three
cells. The three cells have areas of 493.78, 645.23 and 948.14 um2 and 10.37,
15.46 and 25.62 fF of wiring in all.

The ``rect_share`` bench holds every base 0.12 V below the supply, both
collectors on the supply and a 60 uA tail on ``hbt_rect_x4``, and prints the
collector current of A and B over the tail. The kit draws each npn13G2 area
with a 10% sigma, so the share of the four-unit cell has a sigma of (1 - 1/3)
x sqrt(1/2 + 1/4) x 10% of its value by hand, 1.92 points. The detector
subtracts a copy of the nominal share, so this spread reaches the output as an
offset of each tap. The table gives the rows of
``signoff run signoff/primitives.toml`` on commit 308564f, at 27 C, and a draw
of 200 samples made with
``signoff sim signoff/primitives.toml rect_share --corner tt,slow,fast --samples 200 --seed 4721``
on the same commit, in which every sample converged. The sampled rows give
mean less and plus 3 sigma.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``rect_share_x4``
     - 32.7 to 33.6%
     - 33.29%
     - 33.26%
     - 33.31%
   * - ``rect_share_x4_mismatch``, 20 samples
     - 23.5 to 43%
     - 26.03 to 38.59%
     - 26.00 to 38.55%
     - 26.04 to 38.62%
   * - the same, 200 samples, seed 4721
     - 23.5 to 43%
     - 26.85 to 39.40%
     - 26.82 to 39.36%
     - 26.87 to 39.43%

The 200 samples give a sigma of 2.09 points, somewhat above the hand figure.
A run of ``signoff sim signoff/primitives.toml rect_share --corner tt,slow,fast``
on commit 7688372, after the base tracks moved, gives the same three nominal
figures and a sigma of 2.09 to 2.10 points over 20 samples.
``tests/test_hbt_rect.py`` compares the share on the schematic with alpha x 2
/ 6, where alpha is the part of the tail that reaches both collectors. At tt
the schematic gives 33.289%, and alpha is 0.99868, so the hand figure is
33.289% too. A cell with two or eight units would read 50% or 20%.

Resistor arrays
---------------

``res_array(layout, name, units, width=1000, length=5000)`` draws rppd strips
in one row, split into two resistors A and B in ABBA order, each the series
chain of its ``units`` / 2 strips. With two units A and B are one strip each,
side by side, with A1 and B1 at the bottom heads and A2 and B2 at the top. Metal3 tracks past the heads chain the
strips, and a dummy strip at each end has both heads on the ring. The ports
are A1, A2, B1, B2 and SUB. A 1 x 5 um strip is 1362 ohm by the kit's sheet
and head resistance, so ``res_array_x8`` gives two 5.45 kohm resistors.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``units``
     - 2, or 4 to 32 in multiples of 4
   * - ``width``
     - 500 to 5000 nm, a multiple of 10 nm
   * - ``length``
     - 1000 to 50000 nm, a multiple of 10 nm

``res_array_x2`` (one 1 x 5 um strip each) has the row ``res_ratio_x2``,
+-5%: 200 samples at each corner gave a sigma of 1.04% to 1.12% (seed 6101
and the default seed), and the 20 samples of ``signoff sim`` on commit b7a58a7
read -3.48 to 4.25% as mean +- 3 sigma. The stage's loads are such a pair.

.. image:: images/res_array_x8.png
   :width: 80%

Capacitor banks
---------------

``cap_bank(layout, name, units, unit_size=10000)`` draws cap_cmim units of
``unit_size`` square on a 2 um space, in two rows inside a ring of dummy
units. The top row repeats ABBA and the bottom row is its complement, so A and
B share a centroid. For 2 units and multiples of 8, a half turn of the bank
maps A onto B, wiring included. The dummies have both plates on SUB. TA and TB
are the top plates, on TopMetal2 tracks that leave the cell on the left and
right, and BOT is the common bottom plate, with Metal4 leads out to both
sides. Keep the bottom plate on the quiet or low-impedance side, because it
carries most of the parasitic capacitance to the substrate.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``units``
     - 2 to 16, 2 or a multiple of 4
   * - ``unit_size``
     - 8000 to 30000 nm, a multiple of 10 nm

A 10 x 10 um unit is 151.6 fF by the kit's area and edge capacitance (1.5
fF/um2 and 0.04 fF/um). The TopMetal2 tracks of A and B run side by side over
the units, which couples TA to TB by 13.3 fF in ``cap_bank_x8``.

.. image:: images/cap_bank_x8.png
   :width: 70%

Coupling capacitor pairs
------------------------

``cap_pair(layout, name, width, length)`` draws two separate cap_cmim
capacitors, A and B, each a MIM of ``width`` by ``length`` nm on a Metal5
bottom plate of its own. B is A mirrored, so each sees the same surroundings,
and there are no dummies. Every plate is brought down to a Metal2 pad with one
via on each level, so that you can reach it on Metal2, drop onto it from
Metal3 or come up to it from Metal1. The top plates (TA, TB) leave the MIM to
the north on a TopMetal1 lead 1.64 um wide, which lands through one TopVia1 on
a Metal5 island beyond the bottom plate. The bottom plates (BA, BB) drop from
the plate's 0.6 um margin south of the MIM. Each pad is 0.38 um square, the
least area that the rules allow on Metal2 to Metal4. A ptap ring labelled SUB
lies 1 um clear of the plates.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``width``, ``length``
     - 2400 to 30000 nm, a multiple of 10 nm

Below 2.4 um the cmim PCell draws its TopMetal1 1.26 um wide, which fails
TM1.a. Pairs of 2.4 um and 30 um square, 2.4 x 30 um and 30 x 2.4 um are clean
in DRC. The sweep cells are sized by the model card's 1.5 fF/um2 of area and
0.04 fF/um of edge.

.. list-table::
   :header-rows: 1

   * - cell
     - MIM
     - model card
     - area (um2)
     - ``signoff extract``
   * - ``cap_pair_100f``
     - 8.11 x 8.11 um
     - 99.96 fF
     - 410.83
     - 0.8 s
   * - ``cap_pair_200f``
     - 11.49 x 11.49 um
     - 199.87 fF
     - 627.62
     - 0.9 s
   * - ``cap_pair_300f``
     - 14.09 x 14.09 um
     - 300.05 fF
     - 825.48
     - 0.8 s

.. image:: images/cap_pair_100f.png
   :width: 80%

Each plate loads whatever drives it with its capacitance to the substrate,
which the kit's cap_cmim model leaves out. The table gives it for each plate
as Magic extracts it, with the capacitance between the plates of each
capacitor at 1 GHz. A and B read the same in every figure, because B is A
mirrored.

.. list-table::
   :header-rows: 1

   * - cell
     - TA, TB to SUB
     - BA, BB to SUB
     - A, B at tt
     - A, B at slow
     - A, B at fast
   * - ``cap_pair_100f``
     - 1.440 fF
     - 1.917 fF
     - 100.74 fF
     - 110.58 fF
     - 90.90 fF
   * - ``cap_pair_200f``
     - 1.965 fF
     - 2.871 fF
     - 201.01 fF
     - 220.76 fF
     - 181.24 fF
   * - ``cap_pair_300f``
     - 2.328 fF
     - 3.717 fF
     - 301.36 fF
     - 331.06 fF
     - 271.64 fF

The Metal5 plate is 1.2 um larger than the MIM each way. At Magic's 7.136
aF/um2 and 27.527 aF/um it gives 1.64 fF in ``cap_pair_100f``, the three
pads under it add 0.15 fF, and the ring's Metal1 edge, inside Magic's 8 um
halo, adds the rest. A ring 8.5 um clear took only 0.14 fF off each bottom
plate, for three times the area. Magic adds 0.79 to 1.31 fF between the
plates of each capacitor to the model card's figure.

Note that Magic counts the edge of the PCell's TopMetal1 at about 37 aF/um to
the substrate, as though the Metal5 plate, which reaches 0.875 um beyond that
edge, did not lie under it. A bare 8.11 um cmim PCell reads 1.09 fF from its
top plate to the substrate, and that is most of the top plate's figure in the
table. The sign-off benches simulate Magic's figure, so budget it, although the
silicon should see much less. Even in Magic's figures the top plate carries
less than the bottom plate, so put the top plate on the node where the
substrate capacitance costs most, such as a stage collector.

The Metal5 plates of A and B stand 8 um apart, as far as Magic's side halo
reaches, and the extraction has no capacitance from A to B. With the MIMs 2 um
apart the 8.11 um pair had 1.1 fF from A to B (0.61 fF between the bottom
plates, 0.42 fF between the top plates), which a differential signal sees
twice on each side.

The ``cap_pair`` bench holds every plate at half the supply through a sense
source of its own and drives one plate, or SUB, at a time. The current in
each sense source gives the capacitance between that plate and the driven
one. The kit draws each cap_cmim with a capacitance sigma of 1% over the root
of its area in um2, so the difference of A and B has a sigma of 0.17, 0.25
and 0.30 fF at tt in the three cells. Draws of 200 samples, made with
``signoff sim signoff/primitives.toml cap_pair --corner tt,slow,fast --samples 200 --seed N``
on the extracted cells of commit 373fada, gave these sigmas of the difference.
Every sample converged.

.. list-table::
   :header-rows: 1

   * - seed
     - ``cap_pair_100f``
     - ``cap_pair_200f``
     - ``cap_pair_300f``
   * - 4127, tt, slow, fast
     - 0.183, 0.201, 0.165 fF
     - 0.257, 0.282, 0.231 fF
     - 0.259, 0.285, 0.233 fF
   * - 5503, tt, slow, fast
     - 0.170, 0.187, 0.153 fF
     - 0.263, 0.289, 0.237 fF
     - 0.305, 0.335, 0.274 fF

``tests/test_cap_pair.py`` compares the capacitance of each schematic with
the model card, and the plate figures of the extracted ``cap_pair_100f`` with
a hand calculation at Magic's rates: 1.79 fF against 1.92 fF on the bottom
plates, and 1.50 fF against 1.44 fF on the top plates.

MOS mirrors
-----------

``mos_mirror(layout, name, polarity, ratio, units=None, width=4000, length=None, diode=True)``
draws an sg13_lv_nmos or sg13_lv_pmos mirror in one row of two-finger units
that share a drain. The diode-connected input has ``units`` units and the
output ``ratio`` times as many, in an order that reads the same from both ends
(BBABB for ratio 4), so both devices share one centroid. A dummy finger at each
end has its gate on the source. The ports are IN (input drain and every gate)
and OUT on Metal2, S (sources) on Metal1, and SUB on the ptap ring of the nmos
mirror. The pmos mirror sits in one NWell with an ntap ring that the source
bar ties to S, and it has no substrate tie of its own, so keep a ptap nearby.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - ``polarity``
     - ``"n"`` or ``"p"``
   * - ``ratio``
     - 1 to 8
   * - ``units``
     - 1 to 4, even where the ratio is odd
   * - ``width``
     - 1000 to 10000 nm per finger, a multiple of 10 nm
   * - ``length``
     - 500 to 5000 nm, a multiple of 10 nm (2000 nm for the nmos and 1000 nm
       for the pmos when left out)
   * - ``diode``
     - ``True`` or ``False`` (see Split gate below)

The nmos mirrors default to a gate length of 2 um and the pmos mirrors to
1 um. At 1 um the sg13_lv_nmos output current rises by about 29% from 0.3 V
to 1.2 V across the output device at tt, and at fast MOS and -40 C the high
rows of the 1 um cells reached 34.5 to 38.5% as mean plus 3 sigma. At 2 um the
rise is about 18%. The sg13_lv_pmos holds its current within about 6% over
the same span at 1 um, so its length was left alone. Every swept mirror cell
is drawn at the default length of its polarity.

The longer gate raises the saturation voltage of the nmos. The table gives the
output device of the extracted ``mos_mirror_n4`` at its bench bias (20 uA in
each 4 um finger). It comes from a hand-run ngspice operating point of the
netlist that ``signoff`` extracted at commit 0ddd93d (2 um) and at commit
1dee697 (1 um), with the kit's ``mos_tt``, ``mos_ss`` and ``mos_ff`` models
and no mismatch. VDSsat is the PSP model's ``vdss``, and the error is the
output current over four times the input, less one, with the output held at
0.3 V and at 0.23 V.

.. list-table::
   :header-rows: 1

   * - corner
     - VDSsat at 2 um (1 um)
     - error at 0.3 V, 2 um (1 um)
     - error at 0.23 V, 2 um (1 um)
   * - tt, 1.5 V, 27 C
     - 0.229 V (0.184 V)
     - -4.3% (-4.5%)
     - -7.1% (-7.8%)
   * - slow, 1.35 V, -40 C
     - 0.187 V (0.150 V)
     - -5.8% (-7.4%)
     - -8.3% (-10.9%)
   * - fast, 1.65 V, 85 C
     - 0.268 V (0.215 V)
     - -3.3% (-2.1%)
     - -7.4% (-5.5%)

With 2 um gates the nmos output is in saturation at 0.3 V at every corner, with
0.03 V to spare at the fast corner. At 0.23 V it sits on the knee at tt and
0.04 V below VDSsat at the fast corner, and the output delivers 7.1 to 8.3%
less than its input. A tail that must run at 0.23 V needs its reference device
held at the tail's VDS with either length.

.. image:: images/mos_mirror_n4.png
   :width: 80%

.. image:: images/mos_mirror_p4.png
   :width: 80%

Mismatch over 200 samples
~~~~~~~~~~~~~~~~~~~~~~~~~

The rows run 20 samples in every sign-off run. A draw of 200 samples with
another seed shows how far that count can stray, and it was made on the
extracted cells of commit 0ddd93d with
``signoff sim signoff/primitives.toml mirror_n --samples 200 --seed 7301 --corner tt,slow,fast``
and the same for ``mirror_p``. The table gives mean less and plus 3 sigma.
Every sample converged.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - ``mirror_n1_low``
     - -10.5 to 0.5%
     - -6.21 to -2.20%
     - -8.13 to -3.32%
     - -4.92 to -1.50%
   * - ``mirror_n4_low``
     - -10.5 to 0.5%
     - -6.64 to -1.88%
     - -8.66 to -2.92%
     - -5.29 to -1.23%
   * - ``mirror_n1_high``
     - 6 to 25%
     - 10.72 to 15.18%
     - 8.64 to 13.98%
     - 12.25 to 16.10%
   * - ``mirror_n4_high``
     - 6 to 25%
     - 10.23 to 15.54%
     - 8.05 to 14.43%
     - 11.83 to 16.40%
   * - ``mirror_n1_match``
     - within 5.5%
     - -1.99 to 2.20%
     - -2.41 to 2.65%
     - -1.70 to 1.89%
   * - ``mirror_n4_match``
     - within 5.5%
     - -2.47 to 2.56%
     - -2.99 to 3.10%
     - -2.12 to 2.19%
   * - ``mirror_p1_low``
     - -7.5 to 0%
     - -5.24 to -1.58%
     - -5.99 to -1.86%
     - -4.65 to -1.27%
   * - ``mirror_p4_low``
     - -7.5 to 0%
     - -5.42 to -1.46%
     - -6.20 to -1.73%
     - -4.82 to -1.17%
   * - ``mirror_p1_high``
     - -1.5 to 7%
     - 0.79 to 4.71%
     - -0.02 to 4.36%
     - 1.57 to 5.21%
   * - ``mirror_p4_high``
     - -1.5 to 7%
     - 0.59 to 4.83%
     - -0.25 to 4.50%
     - 1.39 to 5.32%
   * - ``mirror_p1_match``
     - within 3.5%
     - -1.89 to 1.95%
     - -2.13 to 2.20%
     - -1.75 to 1.80%
   * - ``mirror_p4_match``
     - within 3.5%
     - -2.09 to 2.08%
     - -2.36 to 2.34%
     - -1.93 to 1.92%

Corner crossings
~~~~~~~~~~~~~~~~

The sign-off corners tie the MOS, HBT, rppd and cap_cmim corners together. A
mirror holds only MOS devices, so at a crossing of fast MOS and HBTs against
slow rppd and cap_cmim it sees the fast MOS corner at the crossing's supply
and temperature. The crossings below were run on the extracted cells of commit 0ddd93d with a
scratch configuration that is not part of the repository, saved as
``build/crossings/crossings.toml``:

.. code-block:: toml

   include = "signoff/primitives.toml"
   name = "crossings"
   corner = [
     {name = "fx_cold", process = "ff", hbt = "bcs", res = "wcs", cap = "wcs", vdd = 1.5, temp = -40},
     {name = "fx_hot", process = "ff", hbt = "bcs", res = "wcs", cap = "wcs", vdd = 1.5, temp = 85},
     {name = "sx_cold", process = "ss", hbt = "wcs", res = "bcs", cap = "bcs", vdd = 1.5, temp = -40},
     {name = "sx_hot", process = "ss", hbt = "wcs", res = "bcs", cap = "bcs", vdd = 1.5, temp = 85},
     {name = "fast_cold", process = "ff", hbt = "bcs", res = "bcs", cap = "bcs", vdd = 1.65, temp = -40},
   ]

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - HBT
     - rppd and cap_cmim
     - supply
     - temperature
   * - ``fx_cold``
     - ff
     - bcs
     - wcs
     - 1.5 V
     - -40 C
   * - ``fx_hot``
     - ff
     - bcs
     - wcs
     - 1.5 V
     - 85 C
   * - ``sx_cold``
     - ss
     - wcs
     - bcs
     - 1.5 V
     - -40 C
   * - ``sx_hot``
     - ss
     - wcs
     - bcs
     - 1.5 V
     - 85 C
   * - ``fast_cold``
     - ff
     - bcs
     - bcs
     - 1.65 V
     - -40 C

``signoff validate build/crossings/crossings.toml`` accepts it, and each bench
was run as
``signoff sim build/crossings/crossings.toml mirror_n --corner fx_cold,fx_hot,sx_cold,sx_hot,fast_cold --samples 200 --seed 7301``
and once more without ``--samples`` and ``--seed``, for the rows' own 20
samples. The table gives mean less and plus 3 sigma over 200 samples, the
wider of the ratio 1 and ratio 4 cells.

.. list-table::
   :header-rows: 1

   * - corner
     - nmos low
     - nmos high
     - pmos low
     - pmos high
   * - ``fx_cold``
     - -6.67 to -0.67%
     - 12.98 to 19.75%
     - -5.52 to -0.99%
     - 1.08 to 5.90%
   * - ``fx_hot``
     - -5.29 to -1.23%
     - 10.16 to 14.69%
     - -4.82 to -1.17%
     - 1.00 to 4.92%
   * - ``sx_cold``
     - -8.66 to -2.92%
     - 10.41 to 16.87%
     - -6.20 to -1.73%
     - 0.31 to 5.07%
   * - ``sx_hot``
     - -7.00 to -3.10%
     - 8.19 to 12.56%
     - -5.52 to -1.97%
     - 0.31 to 4.14%
   * - ``fast_cold``
     - -6.67 to -0.67%
     - 15.23 to 22.07%
     - -5.52 to -0.99%
     - 1.58 to 6.42%

Over 200 samples the match rows stay within 3.3% (nmos) and 2.4% (pmos) at
every crossing, and every sample converged. Every pmos row and every nmos low
and match row holds its limit at every crossing, over 200 samples and over 20.

The nmos high rows reach their highest at fast MOS and -40 C. Over 200
samples ``mirror_n1_high`` reads 19.28% at ``fx_cold`` and 21.60% at
``fast_cold``, and ``mirror_n4_high`` 19.75% and 22.07%. Over the rows' own 20
samples ``mirror_n1_high`` reads 20.51% and 22.85%, and ``mirror_n4_high``
18.41% and 20.72%. Single samples reach 21.99%. At -40 C the fast device runs
at a gm/ID of 9.8 per volt against 6.6 at 85 C, so the drain's pull on its
threshold moves the current further, and the high figure at ``fast_cold`` sits
4.5 points above the fast corner. That gap shrinks only slowly with length
(about 3.6 points at 3 um, 3.0 at 4 um and 2.6 at 5 um in a schematic-level
sweep without mismatch) while VDSsat grows. The high rows' upper limit of 25%
is therefore set from ``fast_cold`` rather than from the fast corner, and every
mirror row holds at every crossing above. Use a cascode where the output must
hold its current closer than that over a swing of 1.2 V.

Split gate
~~~~~~~~~~

With ``diode=False``, ``mos_mirror`` leaves the input drain alone on IN and
takes every active gate to a port G, on a third Metal2 track above OUT. A
contact on the gate bar over each gate of the input units carries the gates
up in Metal1. Use it where a circuit outside holds the input drain at the
output's voltage, as the replica above the reference device of the detector's
stage tail does. It works for both polarities. The swept cells are nmos only,
and a pmos mirror of ratio 4 drawn with ``diode=False`` was clean in DRC and
LVS in a scratch run. The default, ``diode=True``, draws exactly what it drew
before: ``tests/test_mos_mirror.py`` compares every shape of
``mos_mirror_n1``, ``_n4``, ``_p1`` and ``_p4`` with digests of the cells
built at commit e65372f, which ``tests/cases/shape_digest.py`` wrote.

``mos_mirror_n1s`` and ``mos_mirror_n8s`` are nmos mirrors of ratio 1 and 8
at the default 4 um by 2 um fingers, in BAAB and BBBBABBBB order.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - area (um2)
     - wiring (fF)
     - ``signoff extract``
   * - ``mos_mirror_n1s``
     - IN, G, OUT, S, SUB
     - 253.31
     - 26.56
     - 0.8 s
   * - ``mos_mirror_n8s``
     - IN, G, OUT, S, SUB
     - 480.12
     - 54.57
     - 0.8 s

.. image:: images/mos_mirror_n8s.png
   :width: 80%

The ``mirror_split`` bench holds both drains of each mirror at 0.25 V and
then at 0.6 V, and drives the gates from a current-controlled source, a tanh
of the input device's current error with a gain of 100, bounded to 0 to
1.5 V. The error is the output current over the ratio times the input
current, less one, so the loop's residual (0.27 to 0.48% above the reference,
printed as the loop figures) only moves the bias. ``mos_mirror_n8s`` is fed the
stage's 56.25 uA (450 uA of tail), and ``mos_mirror_n1s`` 80 uA, 5 uA per um
of input width like the other nmos benches. A plain VCVS that held the input
drain while a current source fed it settled in about 1 of 1000 mismatch
samples with the input drain below ground and the gate at zero, and a tanh 10
times steeper let ngspice stop on its flat part with the gate at 1.5 V. Such
a sample reads far off in the loop figures, whose rows allow 2%.

With both drains at one voltage only mismatch is left, and the error without
mismatch is under 1e-6%. ``tests/test_mirror_split.py`` gives one device
a finger more on the schematic and expects the finger ratio: +6.25% for 17
output fingers of ``mos_mirror_n8s``, -33.33% for 3 input fingers and +25% for
5 output fingers of ``mos_mirror_n1s``. The table gives mean less and plus 3
sigma of the rows' 20 samples in ``signoff run signoff/primitives.toml`` on
commit 373fada, and of 200 samples drawn with
``signoff sim signoff/primitives.toml mirror_split --corner tt,slow,fast --samples 200 --seed 4127``
on the same cells, in which every sample converged.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - samples
     - tt
     - slow
     - fast
   * - ``mirror_n1s_250mv``
     - within 4.5%
     - 20
     - -2.51 to 3.02%
     - -3.08 to 3.70%
     - -2.06 to 2.49%
   * - ``mirror_n1s_600mv``
     - within 4.5%
     - 20
     - -2.57 to 3.11%
     - -3.11 to 3.75%
     - -2.21 to 2.67%
   * - ``mirror_n8s_250mv``
     - within 4%
     - 20
     - -1.94 to 1.25%
     - -2.46 to 1.58%
     - -1.53 to 1.00%
   * - ``mirror_n8s_600mv``
     - within 4%
     - 20
     - -2.07 to 1.33%
     - -2.51 to 1.61%
     - -1.77 to 1.15%
   * - ``mirror_n1s_250mv``
     - within 4.5%
     - 200
     - -2.43 to 2.28%
     - -2.98 to 2.78%
     - -2.01 to 1.89%
   * - ``mirror_n1s_600mv``
     - within 4.5%
     - 200
     - -2.49 to 2.34%
     - -3.01 to 2.82%
     - -2.14 to 2.02%
   * - ``mirror_n8s_250mv``
     - within 4%
     - 200
     - -1.99 to 2.07%
     - -2.50 to 2.59%
     - -1.58 to 1.65%
   * - ``mirror_n8s_600mv``
     - within 4%
     - 200
     - -2.11 to 2.19%
     - -2.54 to 2.64%
     - -1.82 to 1.89%

In those 200 samples the loop left the input current 0.27 to 0.48% above its
reference. At the default 4 um by 2 um fingers, mean and 3 sigma of
``mos_mirror_n8s`` reach about 2.6% at the slow corner. A tail that must hold
its current within about 1% needs longer gates, because at a fixed current
the spread of a strongly inverted device falls with its gate length and
hardly with its width.

Swept cells and their figures
-----------------------------

The figures below come from ``signoff run signoff/primitives.toml`` inside
``.ci/run`` on a clean clone of commit 5a8f59d, on 2026-12-21. Areas and
wiring capacitance are Magic's, from the extracted netlists, and every row was
simulated on those netlists. Tying the dummy collectors of the HBT pairs to
the ring took 0.55 to 1.58 fF off each pair's wiring figure, because the
capacitance of those collectors now lies on SUB.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
   * - ``guard_ring_s``, ``_m``, ``_l``
     - 127.24, 452.84, 1291.24
     - 0
   * - ``hbt_array_eb_x2``, ``_x4``, ``_x8``
     - 226.45, 431.76, 910.41
     - 5.64, 12.21, 29.43
   * - ``hbt_array_bb_x2``, ``_x4``, ``_x8``
     - 919.45, 1674.62, 3253.01
     - 48.63, 86.96, 165.86
   * - ``hbt_pair_cc_x1``, ``_x2``, ``_x4``
     - 342.33, 493.78, 705.24
     - 3.39, 12.68, 28.28
   * - ``hbt_pair_cc_r8``
     - 858.61
     - 25.13
   * - ``hbt_pair_cn_x1``, ``_x2``, ``_x4``
     - 730.41, 1285.81, 1967.76
     - 21.42, 45.51, 82.25
   * - ``hbt_pair_nx2``, ``_nx3``, ``_nx4`` (commit b7a58a7)
     - 447.35, 484.32, 521.28
     - 8.72, 9.79, 10.86
   * - ``res_array_x2`` (commit b7a58a7)
     - 93.55
     - 4.45
   * - ``res_array_x4``, ``_x8``, ``_x16``
     - 150.23, 279.39, 480.03
     - 8.38, 16.14, 31.63
   * - ``cap_bank_x2``, ``_x4``, ``_x8``
     - 1942.47, 2548.23, 3759.75
     - 24.73, 41.41, 69.20
   * - ``mos_mirror_n1``, ``_n4``
     - 234.70, 276.73
     - 21.55, 26.73
   * - ``mos_mirror_p1``, ``_p4``
     - 157.12, 182.04
     - 11.04, 14.10

Each row holds at the typical, slow and fast corners. A row with mismatch
samples gives the mean less and plus 3 sigma of 20 samples, and the others the
nominal figure. Only ``ballast_share`` belongs to the specification. The other
limits are the project's own, and their reasons stand beside them in
``signoff/primitives.toml``.

.. list-table::
   :header-rows: 1

   * - row
     - what it measures
     - limit
     - tt
     - slow
     - fast
   * - ``ballast_share``
     - worst finger above the mean, ``hbt_array_eb_x4``, 0.5 mA a finger, 85 C
     - at most 10%
     - 3.87%
     - 3.90%
     - 3.83%
   * - ``bb_share``
     - the same on ``hbt_array_bb_x4``
     - at most 20%
     - 10.05%
     - 7.83%
     - 12.94%
   * - ``cc_offset_x1``
     - VBE of A less B, diode-connected at 100 uA, ``hbt_pair_cc_x1``
     - within 20 mV
     - -15.21 to 9.79 mV
     - -12.51 to 8.06 mV
     - -17.65 to 11.37 mV
   * - ``cc_offset_x4``
     - the same on ``hbt_pair_cc_x4``
     - within 10 mV
     - -6.40 to 5.05 mV
     - -5.01 to 3.96 mV
     - -7.63 to 6.03 mV
   * - ``cn_side_a``, ``cn_side_b``
     - neutralising capacitance of ``hbt_pair_cn_x1`` at zero bias, 1 GHz
     - 5.0 to 7.5 fF
     - 6.298, 6.299 fF
     - 6.679, 6.680 fF
     - 5.904, 5.905 fF
   * - ``cn_difference``
     - side A less side B
     - within 2 fF
     - -1.19 to 1.31 fF
     - -1.27 to 1.40 fF
     - -1.10 to 1.22 fF
   * - ``res_ratio_x4``, ``_x8``, ``_x16``
     - resistance of A over B, less one
     - within 4%, 3%, 2%
     - -2.71 to 2.42%, -2.06 to 2.15%, -1.38 to 0.96%
     - the same within 0.01%
     - the same within 0.01%
   * - ``cap_ratio_x2``, ``_x4``, ``_x8``
     - capacitance of A over B, less one
     - within 0.65%, 0.5%, 0.35%
     - -0.48 to 0.40%, -0.29 to 0.37%, -0.24 to 0.22%
     - the same within 0.01%
     - the same within 0.01%
   * - ``cap_bank_x8_a``
     - capacitance of A in ``cap_bank_x8``, 1 MHz
     - 545 to 680 fF
     - 612.8 fF
     - 672.7 fF
     - 552.9 fF
   * - ``mirror_n4_low``, ``_high``
     - ``mos_mirror_n4`` output over four times its 40 uA input, less one, output 0.3 V from ground and 0.3 V from the supply
     - -10.5 to 0.5%, 6 to 25%
     - -5.97 to -2.81%, 10.97 to 14.50%
     - -7.84 to -4.06%, 8.96 to 13.17%
     - -4.73 to -2.01%, 12.46 to 15.53%
   * - ``mirror_n4_match``
     - the same with the output at the input's voltage
     - within 5.5%
     - -1.76 to 1.57%
     - -2.12 to 1.88%
     - -1.52 to 1.36%
   * - ``mirror_n1_low``, ``_high``
     - ``mos_mirror_n1`` output over its 80 uA input, less one, as for ``mos_mirror_n4``
     - -10.5 to 0.5%, 6 to 25%
     - -6.76 to -1.34%, 10.09 to 16.14%
     - -8.80 to -2.28%, 7.89 to 15.14%
     - -5.39 to -0.76%, 11.71 to 16.93%
   * - ``mirror_n1_match``
     - the same with the output at the input's voltage
     - within 5.5%
     - -2.57 to 3.10%
     - -3.11 to 3.75%
     - -2.20 to 2.66%
   * - ``mirror_p4_low``, ``_high``
     - ``mos_mirror_p4`` at 20 uA in, as for the nmos
     - -7.5 to 0%, -1.5 to 7%
     - -4.83 to -1.56%, 1.23 to 4.73%
     - -5.53 to -1.82%, 0.46 to 4.41%
     - -4.28 to -1.27%, 1.97 to 5.22%
   * - ``mirror_p4_match``
     - the same with the output at the input's voltage
     - within 3.5%
     - -1.47 to 1.98%
     - -1.65 to 2.25%
     - -1.36 to 1.81%
   * - ``mirror_p1_low``, ``_high``
     - ``mos_mirror_p1`` at 40 uA in, as for the nmos
     - -7.5 to 0%, -1.5 to 7%
     - -5.03 to -1.96%, 1.01 to 4.29%
     - -5.77 to -2.28%, 0.21 to 3.91%
     - -4.46 to -1.63%, 1.78 to 4.82%
   * - ``mirror_p1_match``
     - the same with the output at the input's voltage
     - within 3.5%
     - -1.67 to 1.55%
     - -1.89 to 1.76%
     - -1.55 to 1.42%

The ratio 1 mirrors have the same limits as the ratio 4 mirrors of their
polarity.

Twenty samples leave a wide sampling error on mean plus 3 sigma, so the
sampled HBT rows were also drawn with 200 samples and two other seeds, with
``signoff sim signoff/primitives.toml BENCH --samples 200 --seed N --corner
tt,slow,fast``: the share rows on commit ca4f525, and the pair rows on commit
5a8f59d. The share rows give mean plus 3 sigma with the worst single sample
after it, and the pair rows mean less and plus 3 sigma. Every one of the 6,000
runs converged. The nmos and
pmos mirror rows have their own draw under MOS mirrors.

.. list-table::
   :header-rows: 1

   * - row
     - seed
     - tt
     - slow
     - fast
   * - ``ballast_share``
     - 7301
     - 4.82% (5.67%)
     - 4.86% (5.72%)
     - 4.77% (5.62%)
   * - ``ballast_share``
     - 5119
     - 4.46% (5.03%)
     - 4.49% (5.09%)
     - 4.41% (4.96%)
   * - ``bb_share``
     - 7301
     - 10.95% (12.16%)
     - 8.34% (9.14%)
     - 14.36% (16.15%)
   * - ``bb_share``
     - 5119
     - 11.42% (11.01%)
     - 8.69% (8.38%)
     - 14.97% (14.44%)
   * - ``cc_offset_x1``
     - 7301
     - -13.44 to 13.35 mV
     - -11.08 to 11.01 mV
     - -15.59 to 15.48 mV
   * - ``cc_offset_x1``
     - 5309
     - -11.61 to 12.13 mV
     - -9.57 to 10.00 mV
     - -13.47 to 14.07 mV
   * - ``cc_offset_x4``
     - 7301
     - -5.84 to 5.87 mV
     - -4.57 to 4.60 mV
     - -6.97 to 7.01 mV
   * - ``cc_offset_x4``
     - 5309
     - -5.41 to 5.21 mV
     - -4.24 to 4.08 mV
     - -6.46 to 6.22 mV
   * - ``cn_difference``
     - 7301
     - -1.37 to 1.28 fF
     - -1.46 to 1.37 fF
     - -1.27 to 1.19 fF
   * - ``cn_difference``
     - 5309
     - -1.37 to 1.37 fF
     - -1.46 to 1.46 fF
     - -1.27 to 1.27 fF

The checks of a figure against a hand calculation are tests. One junction
unit is 1.8625 fF at zero bias by the npn13G2 model card (cbco, cjc and cjep at
Nx = 1), and the ``cn_cap`` bench gives 3 x 1.8625 = 5.5875 fF on the schematic
of ``hbt_pair_cn_x1`` (``tests/test_hbt_pair.py``). The ``res_ratio_x8`` bench
gives four 1 x 5 um strips as 5449 ohm on the schematic, as the kit's sheet and
head resistance do (``tests/test_res_array.py``). The sigmas of the sampled rows
follow the kit's mismatch models: VT x 0.1 x sqrt(2/n) for the pairs, and 1%
over the square root of the unit area in um2 for the cmim units.

The kit's PCells
----------------

The kit's PCells draw broken devices without a warning for some sizes, and
every generator keeps clear of them. A MOS finger under 0.3 um that is no
multiple of 10 nm gets no contacts, so widths and lengths are multiples of 10
nm and at least 1 um and 0.5 um. An rppd with an even number of bends and a
``ps`` of 0.4 um or more is drawn wrong, so every resistor is a straight strip
(``b = 0``). The cmim PCell takes sides of 1.14 um or more and at most 8 pF,
and the largest unit (30 um square) is 1.35 pF.

The ring check
--------------

LVS cannot see a missing guard ring, because Magic takes the substrate as one
node. ``python3 -m pencillayout.checks.rings [GDS ...] [--hbt GDS ...]`` finds
every npn13G2 by its emitter window, junction units included, and passes a
device only where a closed ptap ring (Activ and pSD outside NWell, contacts
along the whole ring, Metal1 over it, a label on it) encloses the device and
its own tie. A device's own tie is never taken for a ring. Ptap that joins a
ring to a tie is cut 700 nm outside TRANS, where the PCell's tie ends, and the
ring beyond the cut is judged on its own. The ring must lie within 20 um of
the device's N+ Activ (SG13G2 Layout Rules, section 7.2, LU.b), because the
npn13G2 tie carries no contact. The check prints one line for each ring and
each device, and exits non-zero on a missing, open or distant ring, an
unreadable or missing GDS, or a file after ``--hbt`` that holds no npn13G2.
``make rings`` gives it every built ``hbt_*`` cell after ``--hbt`` and the
lone guard rings before it.

You can notch the ring's Activ, add a tab to it or jog it a little, as long
as a band at least 300 nm wide (one contact and its Activ enclosure) runs
unbroken round the ring's rectangular frame, and a tab needs no contacts or
Metal1. NWell over any of the ring's p+ Activ, or ring Activ outside pSD,
fails the ring.
