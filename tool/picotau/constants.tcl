# ----------------------------------------------------------------------------
# constants.tcl    Model constants of the sizing tool
# ----------------------------------------------------------------------------

namespace eval picotau {
    variable constants [dict create]
}

# Every constant of the models, with the run or calculation that set it.
# Runs are named by the commit whose CI run made the figure.
foreach {name value source} {

    q                     0.5773502692  {maximally flat delay, Q = 1/sqrt(3) (reference Section III-A, equation (12))}
    ratio_floor           0.75          {fewest equal sections whose 4 kHz to 200 Hz delay ratio stays at least this (architecture Section 1.1)}
    sections_max          8             {largest section count the tool will plan}
    band_low_hz           200           {lower band edge of the delay rows}
    band_high_hz          4000          {upper band edge of the delay rows}
    points_per_decade     40            {grid of the predicted curve and of the ac benches}

    n_f                   1.018         {npn13G2 forward emission coefficient (kit model card, architecture Section 1.2)}
    boltzmann             1.380649e-23  {SI}
    charge                1.602176634e-19 {SI}

    ptat_ratio            8             {emitter ratio N of the PTAT pair}
    trim_bits             4             {trim[3:0]}
    trim_nominal_code     8             {code 8 is the nominal resistor (architecture Section 1.3)}
    trim_step             0.0344827586  {one LSB of the resistor, 1/29 of the nominal: the fixed part is 21 LSB and code 8 adds 8, so the codes span 21/29 = 0.724 to 36/29 = 1.241 (architecture Section 1.3)}
    trim_base_lsb         21            {fixed part of the trimmed resistor in LSB, every segment alike so that the ladder rests on segment matching}

    ibias_default         0.6666666667  {I_bias/I_0 of the reference, 20 nA over 30 nA (reference Section III-C)}
    ibias_step            0.1666666667  {I_bias/I_0 is raised in sixths of I_0, one mirror unit}
    ibias_max             2.0           {above 2 I_0 the combiner and splitter currents dominate the budget}
    current_splitter      3.0           {I_splitter into the splitter and into both input mirror diodes (ap_half and allpass_core netlists)}
    current_input_copies  2.0           {PMOS copy of I_splitter into the NMOS input mirror, one a half}
    current_feedback      6.0           {Y = I_splitter - I_bias in the lossless follower, the Y mirror diode and its copy, both halves}
    current_integrators   4.0           {I_0 into the loop top and through the follower Q3, per I_or and per I_ol, both halves}
    current_bias_branches 4.0           {I_bias into each lossless input and X = I_bias through each lossy follower}
    current_combiner      2.0           {output combiner, the two unipolar sums 2 X + I_in (allpass_core netlist)}
    current_ptat          2.2222222222  {allowance for the PTAT core and start-up, 60 nA at 27 nA (architecture Section 3); ptat_bias draws 2.00 I_0 with its start-up, 51.8 nA at tt in the ptat bench of commit a6aa56b (bias data sheet, Section 6)}
    current_distribution  5.0           {allowance for bias distribution branches, 135 nA at 27 nA (architecture Section 3); ptat_bias has none, its outputs come off the loop's mirror gate, and the allowance stays until the tool holds I_0 by the area row (signoff/pending, picotau:bias-current-model)}

    corner_cap_spread     1.10          {cap_cmim wcs, trim follows C (cornerCAP)}
    corner_trim_step      1.017         {half a trim step of residual after trim (architecture Section 3)}
    corner_hot_celsius    85            {hottest corner}
    rppd_tc               170e-6        {rppd temperature coefficient per kelvin (architecture Section 1.2)}
    current_margin        1.10          {margin on the worst-corner current (architecture Section 3)}
    i0_min                5e-9          {least I_0 a section: C_r falls to 3.5 pF at 110 us, near 20 times the device capacitance of a 4-unit loop}

    dr_clip_x             6.10          {peak input at 7 % THD over I_bias, X limit: 5.97, 6.22 and 6.12 in dr_core at tt at I_bias/I_0 = 1/3, 2/3 and 1 (all-pass data sheet, Section 8.2)}
    dr_clip_y             3.90          {peak input at 7 % THD over I_splitter - I_bias, Y limit: 4.07 and 3.74 in dr_core at tt with I_splitter/I_0 = 1.2 and 1.6 at I_bias/I_0 = 2/3 (all-pass data sheet, Section 8.2)}
    dr_y_margin           1.10          {Y limit over the X limit at the chosen I_splitter, for the spread of dr_clip_y}
    dr_noise_share        36.9          {A-weighted input noise power over 2 q I_0 (I_splitter/I_0)^1.26 times the bandwidth, dr_core at tt at I_bias/I_0 = 2/3 and I_splitter/I_0 = 7/3 (all-pass data sheet, Section 8.2)}
    dr_noise_power        1.26          {power of I_splitter/I_0 in the input noise power, fit of five dr_core runs at tt from 1.2 to 5 (all-pass data sheet, Section 8.2)}
    a_bandwidth_hz        12467.86      {integral of the squared A-weighting, 20 Hz to 20 kHz, normalised to 1 at 1 kHz (IEC 61672-1 poles)}
    thd_start_db          12            {the THD grid starts this far below the predicted 7 % point of the coldest, least-current corner}
    dr_goal_db            58            {I_bias/I_0 is raised until the prediction reaches this, 2 dB over the row}
    dr_floor_db           56            {dynamic range row of the specification}

    stack_v               1.485         {one V_SG and one V_BE at ss and -20 C, 30 nA (architecture Section 4)}
    supply_low_share      0.90          {corner supply over nominal, 1.62 V at 1.8 V}
    vdd_max               2.0           {top of the supply range of the V_CE rows}
    temp_min              -20           {specification temperature range}
    temp_max              85            {specification temperature range}

    npn_sigma             0.10          {area sigma of every npn13G2 instance whatever its Nx (kit mismatch models)}
    sigma_ptat            0.030         {PTAT-pair share of the 8 % untrimmed delay sigma that keeps samples in the delay-trim range}
    halves                2             {class-AB halves averaged in the flatness}
    units_min             4             {smallest even count of the common-centroid rows}
    units_leaf_lossy      4             {tl_lossy as a leaf cell keeps 4 units until the core takes its device capacitance into C_r}
    units_leaf_lossless   4             {tl_lossless as a leaf cell keeps 4 units, the core takes its own count as tl_lossless_left}
    devices_node_right    5             {npn13G2 devices on the right capacitor node: Q3, Q4, Q5 of the lossy loop, Q_double and Q_copy of ap_half}
    devices_node_left     4             {npn13G2 devices on the left capacitor node: Q3, Q4, Q5, Q7 of tl_lossless}
    cap_device_left       5.50e-15      {device capacitance a unit on the left capacitor node, mean of 5.18 to 5.74 fF from fits of equation (2) with free tau_l, tau_r and a constant delay to ac_core at tt on the five study plans of 48 to 128 left units (mismatch data sheet, Section 7.5)}
    cap_device_right      6.21e-15      {device capacitance a unit on the right capacitor node, slope of the same fits over 14, 26 and 52 right units at 80 left units}
    cap_fixed_right       0.80e-12      {part of the right-node capacitance that no right unit carries, intercept of the same fits (1.50 to 1.74 pF in all at 26 right units over 48 to 128 left units)}
    cap_node_delay        3.17e-12      {node capacitance behind the delay beyond equation (2), 3.02 to 3.48 us (mean 3.25 us) in the same fits at I_0 = 25.68 nA, delay = C n_F V_T / I_0; 1.90 us with the 20/2 um input mirror and 4 splitter units}
    core_gain             0.977         {magnitude of one transistor section over the band, base currents of the loops and the mirror gains: 0.973 to 0.981 in ac_core at tt on commit a156293}

    flat_systematic_db    0.0856        {mean magnitude at 4 kHz of one section over 40 samples at tt, mean of the study runs l32_r20, l32_r40 and l32_r78 (mismatch data sheet, Section 5)}
    flat_sigma_a          3.046         {sigma^2 of the 4 kHz magnitude over 1/N_right in dB^2, fit of the same three runs}
    flat_sigma_b          0.1915        {part of that sigma^2 that no right-loop count removes in dB^2, same fit}
    flat_sigmas           2.5           {worst of 40 samples as sigmas from the mean}

    gtrim_step_db_max     0.1           {largest gain-trim step of the 4 kHz magnitude against the 200 Hz magnitude (architecture Section 1.4)}
    gtrim_sigmas          3             {gain-trim range in sigmas of the line's untrimmed gain error, on top of its systematic part (architecture Section 1.4)}
    gtrim_sigma_a         0.0122        {sigma^2 of the band-pass gain a section needs over 1/N_right: 0.202 dB of 4 kHz against 200 Hz at 78 units with only the right loops mismatched, at 16.2 dB a unit of gain (mismatch data sheet, Section 7)}
    gtrim_sigma_b         3.87e-4       {part of that sigma^2 that no right-loop count removes: three 40-sample draws of ac_core at tt at 26 right and 78 left units (signoff's fixed seed and seeds 2412 and 1224) spread the chosen code by 8.14, 10.16 and 9.78 codes of 0.311 %, 2.93 % of gain in power, less gtrim_sigma_a/26; 5.25e-4 before, from one draw at 28 right units}
    gtrim_systematic      0.005         {largest offset of the nominal code over the corners as a fraction of the band-pass gain: the chosen code spans one code either side of tt over the five corners, 0.49 % a code}
    gtrim_range_max       0.10          {largest gain-trim range: C_r x 3 in one half needs +14.7 % by hand to trim flat, so at 10 % it ends 9 steps out on the residual row (architecture Section 1.4, design review Section 5.1)}
    gtrim_count_span      40            {right-loop counts tried over the least whose trim range fits, for the least area with the trim cells}
    gtrim_bits_max        8             {largest gain-trim word}
    gtrim_cell_w          2.0           {width of a trim cell in um: at 60 nA and tt a 1/41.67 um hv NMOS carries 0.82 of its W/L share against a 40/10 um one, a 2/83.33 um one 0.997}
    gtrim_cell_share      0.935         {current of a 2.04/19.31 um hv NMOS over its W/L share against a 40/10 um one at 58 nA, tt; 0.948 at 2/23.7 um, 0.967 at 2/33.14 um, 1.005 at 2/132.57 um and 1.079 at 6.12/25.35 um}
    gtrim_depth           3             {cells in series of the lowest bit as a power of two; at 6 bits a depth of 3 halves the cell length and the trim area against a depth of 2}
    gtrim_dnl_db          0.025         {largest threshold-mismatch sigma of the top trim bit, in dB of the 4 kHz magnitude, a quarter of the largest step}
    nmos_avt              7.0           {hv NMOS threshold mismatch in mV um (kit mismatch models)}
    weak_slope            36.0          {n V_T of the hv NMOS mirrors in weak inversion in mV, n = 1.4 at 27 C}
    mos_grid              0.01          {MOS width and length grid in um}
    gtrim_switch_w        1.0           {trim switch width in um, a closed switch carries a few nA in triode}
    gtrim_switch_l        1.0           {trim switch length in um}
    gtrim_finger_space    1.0           {space beside a trim finger in um}
    gtrim_finger_head     2.0           {source and drain heads of a trim finger in um}
    gtrim_switch_area     12.0          {one trim switch, 1/1 um hv NMOS with its spacing, in um2}
    mirror_diode_w        40.0          {width of the input mirror diode M_diode in um}
    mirror_l              10.0          {length of the input mirror devices in um}
    right_share           0.98675       {M_right at the mid code over M_diode, which centres the gain code: 1.0055 against M_copy at 1.019 M_diode centred it at tt on the 110 us core, and the 1.019 lift of M_copy moved into the flat trim's mid code leaves 1.0055/1.019; the flat trim cannot do this, because it scales M_right and M_copy together}

    trim_flat_left        5.53          {sigma^2 of the 200 Hz magnitude at the mid codes times the units of the left loops in dB^2: the same three draws read 0.310, 0.245 and 0.358 dB at 78 left units (0.308 dB in power), less the splitter and MOS parts; 5.0 before, from two draws at 32 and 80 units}
    trim_flat_splitter    0.252         {the same for the splitter units: 0.251 dB at 4 units with only the splitter mismatched}
    trim_flat_fixed       0.0160        {sigma^2 of the 200 Hz magnitude from the MOS mirrors in dB^2: NMOS input mirror 0.093 dB, output mirror 0.030 dB, PMOS input mirror 0.160 dB at 20/2 um halved at 40/4 um}
    trim_flat_systematic  0.39          {mean loss of the 200 Hz magnitude of one section at the mid codes with M_copy equal to M_diode, in dB, which the flat trim's mid code lifts: -0.15 to -0.28 dB (mean -0.23 dB) over the five corners and 2.0 V of ac_core at 78 left units with M_copy at 1.019 M_diode, less the 0.16 dB of that lift}
    trim_flat_corner      0.07          {half the spread of that loss over the corners in dB, the systematic part that the mid code leaves}
    ftrim_sigmas          3             {flat-trim range in sigmas of the line's 200 Hz magnitude, on top of its systematic part (architecture Section 1.5)}
    ftrim_step_db_max     0.1           {largest flat-trim step of the 200 Hz magnitude, at the low end of the range (architecture Section 1.5)}
    ftrim_bits_max        8             {largest flat-trim word}
    ftrim_depth           3             {cells in series of the lowest flat-trim bit as a power of two, as in the gain trim}
    ftrim_cell_w          2.0           {least width of a flat-trim cell in um}
    ftrim_cell_share      1.0           {current of an hv PMOS cell over its W/L share against the 40/4 um M_input at 46 nA, tt, drain at 0.6 V: 0.999 at 2.9/4.8 um, 1.030 at 2.42/4 um, 0.961 at 4/6.6 um, 1.005 for two 2.9/4.8 um cells in series}
    ftrim_dnl_db          0.025         {largest threshold-mismatch sigma of the top flat-trim bit in dB, a quarter of the largest step}
    pmos_avt              4.5           {hv PMOS threshold mismatch in mV um (kit mismatch models)}
    feed_w                40.0          {width of M_input in um; M_feed with its flat-trim cells at the mid code is ftrim_centre times as wide}
    feed_l                4.0           {length of M_input and M_feed in um}
    trim_shape_systematic 0.043         {mean of the magnitude at f0 over the magnitude at 200 Hz of one section after both trims in dB, the shape that neither trim moves: 0.0429, 0.0444 and 0.0420 dB in the same three draws}
    trim_shape_sigma      0.032         {sigma of that shape error in dB, 0.0355, 0.0278 and 0.0342 dB in the same draws, 0.0324 dB in all}
    units_left_shown      80            {left units a device at which dr_core met core_dynamic_range_cold (59.45 dB) and core_dr_thd (7.01 to 7.30 %) at every corner, CI of commit 74770b2}
    units_right_shown     26            {right units a device of the same runs; the right-loop search starts here}
    units_splitter_shown  32            {splitter units a device of the same runs}
    units_left_floor      78            {fewest left units at which dr_core at ss_cold_highv with the flat trim at its top code was run and met core_dynamic_range_cold and core_dr_thd: 57.49 dB and 7.06 % at code 31 (own signoff sim of the final 78-unit plan, 2 dB grid; 57.36 dB and 7.24 % on the plan before the refits); the area row needs the cut from 80}
    flat_limit_db         1.0           {flatness row of the specification; a plan predicted past it is refused}

    cap_area_density      1.5e-15       {cap_cmim F/um2, cap_carea of cornerCAP typ}
    cap_perimeter_density 40e-18        {cap_cmim F/um, CJSW of cmim_core}
    cap_side_max          60.0          {largest unit side, fewer and larger units extract faster}
    cap_grid              0.01          {unit side grid in um}
    cap_gap               2.0           {space between units for the plate wiring}
    cap_ring_width        5.0           {dummy MIM ring around the array}
    cap_margin            5.0           {array edge to the next block}
    mim_limit             174800        {MIM.gR, largest MIM area of the kit's deck in um2}

    npn_pitch_x           6.7           {unit column pitch of the common-centroid arrays (layout/lib/integrator.tcl)}
    npn_pitch_y           7.11          {unit row pitch of the common-centroid arrays}
    npn_height_extra      3.43          {tl_lossy height 46.09 um less six rows (layout at 9f51ed9)}
    npn_side_integrator   15.43         {tl_lossy width 62.33 um less seven columns: rail diode, cascode, ring}
    npn_side_single       10.91         {tl_splitter width 57.81 um less seven columns: cascode, ring}
    devices_splitter      5             {tl_splitter Q1 to Q5}
    devices_lossy         5             {tl_lossy Q1 to Q5}
    devices_lossless      6             {tl_lossless Q1 to Q5 and Q7}
    devices_copies        2             {the 2 X copy of a half, one device at twice the right-loop units}
    devices_ptat          9             {PTAT pair, one unit device and eight}

    rppd_sheet            260           {rppd ohm/sq typ (cornerRES)}
    rppd_width            0.5           {resistor width in um}
    rppd_pitch            1.0           {segment pitch in um}
    rppd_segment          20.0          {longest straight segment in um}
    rppd_width_extra      0.006         {rppd width gain in um, weff = w + 0.006 um (kit model rppd)}
    rppd_head_ohm         35            {rppd contact head in ohm um over the width, rzspec of the kit model, at each segment end}
    rppd_head             2.0           {contact head at each segment end in um}

    mos_section           15000         {hv MOS mirrors and cascodes of one section in um2, 20,000 um2 plan less the bias (architecture Section 14)}
    bias_unit_w           2.0           {width of the hv PMOS unit of the PTAT and bias mirrors in um}
    bias_unit_l           10.0          {length of that unit in um, long for output resistance and matching at 1 to 2 nA a unit}
    bias_unit_space       1.0           {space beside a bias mirror unit in um}
    bias_unit_head        2.0           {source and drain heads of a bias mirror unit in um}
    bias_units_max        40            {largest I_ol unit count the mirror quantization tries}
    bias_ratio_tolerance  0.01          {largest quantization error of a bias mirror ratio; 15 units an I_0 give 0.75 % at 110 us}
    mos_startup           900           {PTAT cascode, start-up latch with its two 12 um MIM plates, trim switches and inverters in um2}
    wiring                1.20          {wiring share on top of the blocks (architecture Section 14)}
    area_limit            300000        {layout area row of the specification in um2}

} {
    dict set picotau::constants $name [list $value $source]
}
unset name value source

proc picotau::constant {name} {
    variable constants
    if {![dict exists $constants $name]} {
        error "no constant '$name'"
    }
    lindex [dict get $constants $name] 0
}
