# Reset switch coupling beside Cf in the drawn mdac

The ota reset switch of each side is a transmission gate from the output to its own sum node
(outp to sump in bank a, outn to sumn in bank b). Its two metal-2 drops ran 0.9 µm apart for
16 to 20 µm, and the extraction gave 2.16 fF from outp to sump and 1.88 fF from outn to sumn.
While a pair amplifies, that coupling sits in parallel with Cf. The pass-1 reset leaves it
empty, so pair A reads it in pass 2 as extra feedback charge, and the stage's gain fell by
about 0.7%. The settle bench read −3.4 mV on a full-scale residue at tt, where the schematic
reads −0.16 mV.

The fix is the same in schematic and layout:

- Each reset switch has a copy beside it of the same size, held off (nfet gate on vss, pfet
  gate on vdd) and wired crosswise, outn to sump in bank a and outp to sumn in bank b. Each sum
  node then sees the same coupling from both outputs, and the two cancel for a differential
  residue.
- Both columns have the same drops. The output drop of each runs to the output track farther
  from the bank, whichever output it lands on, and a vss strap between the two drops ties to
  the bank's vss rail. The two columns face each other sum drop to sum drop.

A first layout tied the copies' gates and straps to the vss metal-3 track. That track then ran
the length of each bank beside sumn and added 11.5 fF to ground on sumn against 1.3 fF on sump,
which cost pair B 0.05% of ratio. The gates and straps now tie to the rails. The refn track
runs on over the two columns instead, between the outn track and the sum tracks, as vdd does on
the outp side. Without it the outn track coupled 0.3 fF more into each sum node than outp did.

## Results

Couplings come from `signoff extract signoff/residue.toml mdac`. Residue errors and settling
times come from `signoff sim signoff/residue.toml settle`, and phase margins from the loop
bench in the same way. The ratios come from the model bench's residue block run
(adc8.blocks.residue with its ota gain run) at tt on the netlists of the settle runs, without
the 3σ mismatch that the model bench adds. The imbalance is the sum over both sum nodes of the
own output's coupling less the other output's. "Before" is the parent commit 36746ca and
"after" is this change.

| figure | before | after |
|---|---|---|
| outp to sump | 2.157 fF | 0.950 fF |
| outn to sump | 0.431 fF | 0.967 fF |
| outn to sumn | 1.876 fF | 0.925 fF |
| outp to sumn | 0.152 fF | 0.891 fF |
| differential imbalance (both sum nodes) | 3.450 fF | 0.017 fF |
| Cs/Cf, pair A (schematic 0.99983) | 0.98855 | 1.00010 |
| Cs/Cf, pair B (schematic 1.00084) | 0.99226 | 0.99869 |
| residue error, case 1 and 2, tt | −3.405 / −3.012 mV | −0.347 / +0.122 mV |
| residue error on the schematic, tt | −0.158 / −0.104 mV | −0.159 / −0.106 mV |
| settle, tt | 27.93 ns | 28.39 ns |
| settle, ss_hot | 33.69 ns | 34.14 ns |
| settle, ff_hot_highrc | 40.20 ns | 40.68 ns |
| ota_pm_dm / ota_pm_cm, ff_cold | 63.80° / 76.97° | 62.85° / 76.85° |
| ota_pm_dm / ota_pm_cm, ss_hot_lowrc | 55.52° / 76.90° | 54.69° / 76.75° |
| mdac area | 12643 µm² | 13060 µm² |

With all four output to sum couplings removed from the new extraction, the ratios move by
less than 0.01% (1.00017 and 0.99873), so nothing of this cause is left. The copies' drops add
about 5 fF of wiring to each sum node, besides the copies' junctions, which costs about 0.5 ns
of settling and 1° of differential phase margin. Settling at ff_hot_highrc and the differential
phase margin at ss_hot_lowrc missed their rows before this change (design review, finding 21)
and miss them by a little more now.

Pair B still reads 0.13% low. This comes from the array, not the reset switch. Removing every
coupling from the Cs and Cf top plates into sump and sumn brings pair B to 0.99995 (and pair A
to 1.00107). Those couplings are where the lanes and drops of the top plates cross the sum
tracks. They differ between the pairs, probably because sump runs the length of bank a and
sumn the length of bank b, while the other sum track of each bank stops at its amplify switch.
