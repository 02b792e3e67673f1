# Offset DAC range short at the cold crossings

## What failed

os_dac_transfer.sp, run through the corner headers of the crossings, gives a range well short of ±62 mV at the cold corners, and an LSB well above 2.0 mV at the hot ones. The DAC stays monotonic everywhere.

| Corner | LSB | Range | Least step | DAC current at code 0 |
|---|---|---|---|---|
| tt | 2.15 mV | +66.8 / −66.3 mV | 1.77 mV | 0.384 mA |
| ss | 2.19 mV | +68.1 / −67.5 mV | 1.77 mV | 0.333 mA |
| ff | 2.17 mV | +67.4 / −66.9 mV | 1.79 mV | 0.449 mA |
| ss_m40_1v89_hi | 1.54 mV | +48.1 / −47.7 mV | | 0.255 mA |
| ss_m40_1v71_hi | 1.49 mV | +46.5 / −46.2 mV | 1.35 mV | 0.239 mA |
| fs_m40_1v89_lo | 1.66 mV | +51.8 / −51.4 mV | 1.52 mV | 0.357 mA |
| ff_95_1v71_hi | 2.62 mV | +81.4 / −80.9 mV | 2.01 mV | 0.388 mA |
| ff_95_1v71_lo | 2.83 mV | +88.1 / −87.6 mV | 1.92 mV | 0.549 mA |
| sf_95_1v71_hi | 2.68 mV | +83.5 / −82.9 mV | | 0.398 mA |
| fs_95_1v71_hi | 2.12 mV | +66.0 / −65.5 mV | | 0.323 mA |
| tt_27_1v8_hi | 2.06 mV | +64.2 / −63.7 mV | | 0.327 mA |
| tt_27_1v8_lo | 2.27 mV | +70.7 / −70.1 mV | | 0.471 mA |

The DAC current is the `i_dac_ma` figure of lim_amp_ac.sp at the same corner. Each row comes from `signoff sim benches/crossings.toml os_dac_transfer --corner NAME`.

## Cause

The LSB referred to the LA input is the unit current over the first-stage transconductance. Both come from the constant-gm reference. The unit current follows the reference current itself, which moves by a factor of 2.3 over the crossings (it goes as 1/(µ R²)). The first-stage gm grows much more slowly than its tail current, so the LSB divided by the DAC current, which goes as 1/gm, moves by only ±18 %. The LSB therefore follows the reference current, from 1.49 mV cold and slow to 2.83 mV hot and fast. A range of 31 LSB can't hold ±62 mV at every corner with a 2.0 mV LSB unless the ratio of DAC current to first-stage gm is held by design.

The figure of ±60 mV at ff that was known before came from hand runs without the kit's ngspice start-up file. Without `ngbehavior=hsa`, ngspice reads W of a multi-finger device differently, which moves the first-stage gm (nf = 8). Through signoff's corner header, which sets it, ff reads ±67 mV and tt 2.15 mV a step, against 2.05 mV without it.

## Not mended yet

Scaling the unit current up by 35 % would reach ±62 mV at ss_m40_1v71_hi but would put the LSB at about 3.8 mV at ff_95_1v71_lo, which doubles the residual offset after trim. That trades one budget for the other, so it was not done. The DAC needs a current that tracks the first-stage gm. One way is to inject the code through a small pair that is a scaled copy of the first-stage pair, run at the same current density from the same line, and driven by a fixed fraction of vdd. The LSB is then that voltage times the size ratio, and moves only with the supply (±5 %).
