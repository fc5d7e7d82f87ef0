Offset at the running operating point
=====================================

The offset deck now warms up from the release of the power-up reset, with VCMI and VCMO held by their
buffers, so the offset row is taken at the common mode that the running modulator has. Its DAC decision
changes a quarter clock after the clock's rising edge, in the middle of p1, where the comparator's own
decision changes after it latches; before, it changed 5 ns after the edge, which is inside p2 at ss_hot.

Scratch runs on the extracted ``integ1`` of the commit that brought the balanced drawing (1367e94), this
machine, made by hand with the bench's deck and post script:

=====================================  ======================  =====================
Run                                    Figure                  Value
=====================================  ======================  =====================
tt, 16 mismatch samples                worst offset            0.387% FS (sample 13)
tt, 16 mismatch samples                signed range            -0.186 to +0.387% FS
tt, 16 mismatch samples                mean of the 16 signed   +0.110% FS
tt, 16 mismatch samples                sigma                   0.143% FS
tt, nominal models, no mismatch        offset                  -0.0032% FS
ss_hot, nominal models, no mismatch    offset                  +0.0023% FS
=====================================  ======================  =====================

The nominal runs swapped the kit's mismatch libraries for the plain corner ones (ss_hot: mos_ss, res_wcs,
cap_wcs, hbt_wcs, dio_ss, 105 C, 3.0 V). The systematic part is now two orders below the mismatch part; the reset,
the warm-up and the balanced drawing came in together, so these runs do not say how much each one gave. The worst offset before the reset and the balanced
drawing was 0.51% FS; with the modulator's worst tt mean error (0.073% FS, low-power mode, scratch modulator
run of the same commit) the untrimmed total is about 0.46% FS against the goal's 1% FS (0.74% FS before).

These figures come from scratch runs, not from a clean-clone CI run: that run is still to be made for this
commit.
