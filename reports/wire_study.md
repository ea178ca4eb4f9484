# Wire study

`taprow wire study --report` writes this report from its study result and the coefficient run that it read. Each section names the command and commit of the run that made its figures.

The Sakurai form gives the 50% delay of a line of total R and C, driven through R_D and loaded by C_L, as a R C + b (R_D C + R_D C_L + R C_L). taprow recomputes a and b from ngspice runs of a finely segmented line and uses the recomputed values everywhere. This report gives the coefficients, their regression over sampled lines, the gate on the form, and the segment study.

## Coefficients

`taprow wire coefficients` at commit c41f587d26 ran the two limit cases on lines of equal pi sections of 1000 ohm and 1 pF in all. a is the 50% time with no driver and no load over R C. b is the 50% time with no wire R over R_D (C l + C_L), with R_D of 1000 ohm and C_L of half the line's C. A wire R of exactly 0 is taken by ngspice as 1e-12 ohm a section, which leaves the ladder too badly conditioned to solve, so that case gives the line a millionth of R_D.

| segments | a | b |
|---|---|---|
| 250 | 0.37875 | 0.69315 |
| 500 | 0.37875 | 0.69315 |
| 1000 | 0.37875 | 0.69313 |
| published | 0.377 | 0.693 |

To three digits, a is 0.379 and b is 0.693 at 1000 segments. The dominant pole of an open distributed line gives a = 4/pi^2 ln(8/pi) = 0.37882 by hand, 0.020% from the recomputed value, and a single RC gives b = ln 2 = 0.69315, 0.002% from it. The values of 1000 segments are the ones that taprow uses.

## Regression

`taprow wire study --parts regression,segments --workers 4 --report reports/wire_study.md` at commit c41f587d26 ran 200 lines of 1000 segments drawn with seed 1. R_D, C_L, R l and C l are each log-uniform. R l spans 34.61 to 1.126e+04 ohm and C l spans 3.944 to 738.2 fF, the least and largest totals of the macro's lines (WL over 4 to 16 columns, and BL, BLB, EN, ENR and both predecode segments over 16 to 256 rows) with their loaded C at tt. R_D and C_L are drawn over the same spans, so that R_D / (R l) can run from 0.00307 to 325 and C_L / (C l) from 0.00534 to 187. The fit takes the two Sakurai terms as regressors with no intercept, and divides each residual by its delay so that it minimises relative error.

| coefficient | regressed | bootstrap mean | bootstrap deviation | least | greatest |
|---|---|---|---|---|---|
| a | 0.3902 | 0.3899 | 0.0012 | 0.3874 | 0.3918 |
| b | 0.6975 | 0.6974 | 0.0005 | 0.6965 | 0.6987 |

The spread comes from 20 resamplings of the fit runs with replacement (seed 3). On its own fit runs the regressed form's worst error is +2.40%. The regressed values are reported and not gated.

## Gate on the form

A second set of 100 lines, drawn with seed 2 over the same spans and never used in the fit, is predicted with both sets of coefficients. The gate is the worst relative error of the form with the recomputed coefficients, which must be at most 5%.

| coefficients | a | b | worst error | median of the error's size |
|---|---|---|---|---|
| recomputed | 0.37875 | 0.69313 | -3.04% | 1.10% |
| regressed | 0.39024 | 0.69754 | +2.15% | 0.52% |

The gate passes. The worst line of the recomputed form has R_D 61.98 ohm, C_L 7.298 fF, R l 153.1 ohm and C l 19.35 fF, and ngspice gives it 3.137 ps.

## Pi sections of a line model

`taprow wire study --parts regression,segments --workers 4 --report reports/wire_study.md` at commit c41f587d26 ran the ladders. wire_study.png, drawn from this run's results as the report is written, shows the least sections for 0.1% on the delay over the ratio grid.

A line of total R l and C l is modelled by N equal pi sections, each with half its C at either end. Each ladder of N = 1 to 10 sections is compared with a line of 1000 sections after a 1 V step through the driver resistance R_D, with the load C_L at the far end. The base line has R l = 1000 ohm and C l = 100 fF. The relative errors of the 50% delay and of the 20-80% slew depend only on R_D / (R l) and C_L / (C l).

The least N of a pair is the least N whose error and that of every larger N up to 10 are below the limit in magnitude. Each cell gives the least N for the delay at 1% and at 0.1%, then for the slew at 1% and at 0.1%. A cell of >10 means that no ladder up to 10 sections holds the limit.

| R_D / (R l) \ C_L / (C l) | 0.01 | 0.03 | 0.1 | 0.3 | 1 | 3 | 10 | 30 | 100 |
|---|---|---|---|---|---|---|---|---|---|
| 0.01 | 2/5, 5/>10 | 2/5, 5/>10 | 2/5, 5/>10 | 3/6, 5/>10 | 2/6, 4/>10 | 2/5, 3/7 | 1/3, 2/4 | 1/2, 1/3 | 1/1, 1/2 |
| 0.03 | 2/5, 5/>10 | 2/5, 5/>10 | 2/5, 5/>10 | 2/6, 5/>10 | 2/6, 4/>10 | 2/5, 3/7 | 1/3, 2/4 | 1/2, 1/3 | 1/1, 1/2 |
| 0.1 | 2/4, 4/>10 | 2/4, 4/>10 | 2/4, 4/>10 | 2/5, 4/>10 | 2/5, 3/10 | 2/4, 2/7 | 1/3, 2/4 | 1/2, 1/3 | 1/1, 1/2 |
| 0.3 | 1/4, 3/7 | 1/3, 3/7 | 2/2, 3/8 | 2/3, 3/8 | 2/4, 3/8 | 2/4, 2/6 | 1/2, 1/4 | 1/2, 1/2 | 1/1, 1/1 |
| 1 | 2/5, 2/5 | 2/5, 2/5 | 2/4, 1/4 | 1/3, 1/2 | 1/2, 2/4 | 1/2, 1/3 | 1/2, 1/2 | 1/1, 1/2 | 1/1, 1/1 |
| 3 | 2/4, 2/5 | 2/4, 2/5 | 1/3, 2/4 | 1/3, 1/3 | 1/2, 1/2 | 1/1, 1/2 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 |
| 10 | 1/2, 1/3 | 1/2, 1/3 | 1/2, 1/3 | 1/2, 1/3 | 1/1, 1/2 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 |
| 30 | 1/2, 1/2 | 1/2, 1/2 | 1/2, 1/2 | 1/1, 1/2 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 |
| 100 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 | 1/1, 1/1 |

At 1% on both delay and slew, 2 sections or fewer are enough at 59 of the 81 ratio pairs, 3 to 5 sections at 22, and no pair needs more than 5. From 3 to 5 sections are needed where R_D / (R l) is 0.01 or 0.03 and C_L / (C l) runs from 0.01 to 3, and where R_D / (R l) is 0.1 or 0.3 and C_L / (C l) runs from 0.01 to 1. Wherever R_D / (R l) or C_L / (C l) is 10 or more, 2 sections or fewer meet 1% on both delay and slew. At 0.1% on both delay and slew, 2 sections or fewer are enough at 36 of the 81 ratio pairs, 3 to 5 sections at 21, and more than 5 are needed at 24. From 3 to 5 sections are needed where R_D / (R l) is 0.01, 0.03 or 0.1 and C_L / (C l) is 10 or 30, where R_D / (R l) is 0.3 and C_L / (C l) is 10, where R_D / (R l) is 1 and C_L / (C l) runs from 0.01 to 3, and where R_D / (R l) is 3 or 10 and C_L / (C l) runs from 0.01 to 0.3. More than 5 are needed where R_D / (R l) is 0.01, 0.03, 0.1 or 0.3 and C_L / (C l) runs from 0.01 to 3. No ladder up to 10 sections holds 0.1% at 14 of these pairs, the delay failing at 0 and the slew at 14. Wherever R_D / (R l) or C_L / (C l) is 100 or more, 2 sections or fewer meet 0.1% on both delay and slew.
