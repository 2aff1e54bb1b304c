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
of settling and 1° of differential phase margin. At the time of these runs, settling at
ff_hot_highrc and the differential phase margin at ss_hot_lowrc missed their rows (design
review, finding 21). The ota has since been changed (reset-only Miller capacitors), and on the
tree that carries both changes settle and both phase margins hold at all five corners of the
residue stage (next section).

Pair B still read 0.13% low after this change. This came from the array and its channels, not
the reset switch, and the next section covers it.

## Plate couplings into the sum nodes

While a pair amplifies, its sum node is the sum track together with the pair's bottom plate.
Any plate that moves between the end of the previous pass and the end of this one and couples
into that node acts as extra Cs or Cf. A plate coupling equally into both sides' sum nodes only
moves the common mode, so every moving net must couple into sump (with bot_ap or bot_bp) as
much as into sumn (with bot_an or bot_bn). For pair A, read in pass 2 after the pass-1 reset,
pair B's plates count about twice, because they float through pass 1 and do not start the
pass at the sampled input.

The drawn stage broke this in three places:

- sump ran the length of bank a and sumn the length of bank b, while the other sum track of
  each bank stopped at its amplify switch. Drops and lanes that crossed the long track missed
  the short one, and cs_bp and cf_bn did not couple into sump at all.
- The Cf amplify switch sits next to the amplify switch of the sum node, and its cf drop ran
  2.9 µm from the sum drop for 13 to 17 µm. That added 0.12 fF (p side) and 0.07 fF (n side)
  beside Cf, on both sides alike, so it did not cancel.
- Units in rows that touch couple about 30 aF from a plate into the other unit's bottom
  plate. The mirror-image rows put every unit of pair A next to a pair B unit of the opposite
  side, so cs_bn and cf_bn coupled 0.14 fF into bot_ap against 0.08 fF from cs_bp and cf_bp,
  and the same across the other three pairings. This alone held pair A about 0.13% high once
  the sum tracks were balanced.

The fix is in the layout alone:

- In each bank, the plate, bottom-plate and sample-bus tracks span every lane and both amplify
  switches. Both sum tracks and both output tracks run to the bank's last sum landing, and the
  static tracks (vdd, vss, vcmi, refp, refn) further still, because a plate track that outruns
  refp lies beside its bottom-plate track with nothing between. What crosses a track then
  depends only on the track order, which reads the same with p and n swapped.
- A vss strap stands between each sum drop and the next column, and another between the p and
  n groups, from the nfet row to past the sum tracks.
- Pair B's rows are rearranged (bn_s bp_s bp_f bn_f over bn_f bp_f bp_s bn_s), so that each
  bottom plate touches as many units of the other pair's p side as of its n side, role by
  role. The array stays common-centroid and pair A's units do not move. No mirror-image
  arrangement of the rows can give this.

### Results

Couplings come from `signoff extract signoff/residue.toml mdac`. Ratios come from the same
method as above (residue block run with its ota gain run, no mismatch) on the netlists of
`signoff sim signoff/residue.toml settle` at tt and ff_cold, with the extracted mdac swapped in.
The schematic reading uses the cells of a `--schematic` settle run. A third reading puts the
schematic mdac among the extracted ota and kit cells, which is what a layout whose wiring
added nothing would read. "Before" is commit df86661 and "after" is this change. The couplings
below are in fF.

| coupling | before, sump | before, sumn | after, sump | after, sumn |
|---|---|---|---|---|
| cs_ap | 0.171 | 0.190 | 0.169 | 0.169 |
| cs_an | 0.192 | 0.112 | 0.177 | 0.177 |
| cf_ap | 0.201 | 0.089 | 0.079 | 0.078 |
| cf_an | 0.147 | 0.253 | 0.179 | 0.182 |
| cs_bp | 0.000 | 0.190 | 0.169 | 0.169 |
| cs_bn | 0.115 | 0.203 | 0.147 | 0.147 |
| cf_bp | 0.133 | 0.089 | 0.079 | 0.078 |
| cf_bn | 0.000 | 0.269 | 0.145 | 0.146 |
| outp | 0.950 | 0.891 | 0.982 | 0.956 |
| outn | 0.967 | 0.925 | 1.011 | 1.006 |

| coupling into bot_ap / bot_an | before | after |
|---|---|---|
| cs_bp | 0.078 / 0.144 | 0.147 / 0.078 |
| cs_bn | 0.141 / 0.081 | 0.141 / 0.081 |
| cf_bp | 0.084 / 0.141 | 0.084 / 0.141 |
| cf_bn | 0.147 / 0.078 | 0.078 / 0.144 |

| Cs/Cf | before | after | schematic | schematic mdac, extracted neighbours |
|---|---|---|---|---|
| pair A, tt | 1.00010 | 0.99958 | 0.99975 | 0.99975 |
| pair B, tt | 0.99849 | 0.99993 | 1.00079 | 1.00028 |
| pair A, ff_cold | 1.00000 | 0.99946 | 0.99959 | 0.99981 |
| pair B, ff_cold | 0.99846 | 1.00046 | 1.00045 | 1.00066 |

At tt pair A now reads 0.016% below its schematic reading and pair B 0.086% below. Of pair B's
shortfall, 0.051% is already there with the schematic mdac among the extracted neighbours, so
it comes from the ota's and the kit cells' extraction rather than the mdac's wiring; we did not
find which. Against that reading, pair A is 0.017% and pair B 0.035% low. In a trial on the
extracted netlist, lowering the cs_bp to bot_bn coupling by 0.06 fF to match cf_bp's brought
pair B to 1.00023, so most of what is left is that one coupling, about 0.05 fF more than the
crossings account for. We believe it comes from pair B's top lanes passing the neighbouring
column's units, but did not confirm it. At ff_cold pair B matches its schematic reading and
pair A is 0.013% below it. The block run reads pair A in pass 2 and pair B in pass 3 only; a
later-pass reading of pair A was not run.

Settling and loop figures come from `signoff sim signoff/residue.toml settle` and `loop` at
every corner:

| corner | residue error 1 / 2, before | after | settle, before | after |
|---|---|---|---|---|
| tt | −0.349 / +0.147 mV | −0.389 / −0.449 mV | 21.89 ns | 19.32 ns |
| ss_hot | −0.373 / −0.021 mV | −0.302 / −0.385 mV | 29.29 ns | 28.05 ns |
| ss_hot_lowrc | −0.527 / −0.008 mV | −0.612 / −0.702 mV | 20.91 ns | 20.99 ns |
| ff_cold | −0.256 / +0.267 mV | −0.385 / −0.550 mV | 17.49 ns | 14.94 ns |
| ff_hot_highrc | −0.593 / −0.253 mV | −0.429 / −0.494 mV | 27.05 ns | 28.94 ns |

| corner | ota_pm_dm, before | after | ota_pm_cm, before | after |
|---|---|---|---|---|
| tt | 73.98° | 74.14° | 83.07° | 83.08° |
| ss_hot | 76.16° | 76.36° | 84.89° | 84.89° |
| ss_hot_lowrc | 69.89° | 70.23° | 82.34° | 82.36° |
| ff_cold | 72.12° | 72.28° | 81.38° | 81.40° |
| ff_hot_highrc | 76.91° | 77.02° | 82.72° | 82.73° |

The longer tracks add about 20 fF to ground on each sum node (sump 73.1 fF and sumn 72.8 fF in
the extraction, against 52.2 fF and 53.6 fF), yet the worst settling time falls from 29.3 ns to
28.9 ns. The residue errors of case 2 turned negative, as did the stage's offset in the block runs.
The mdac grows from 13060 µm² to 13280 µm² (`signoff run signoff/residue.toml --only
drc,lvs,pex`, clean in Magic and KLayout DRC and netgen LVS). The two mdac fault patches still
apply, and the unit wired into pair B still fails LVS in a patched copy. The whole sign-off
(`signoff run` on either configuration) and the model's DNL were not rerun.

With this layout and the model bench's own reading (two conversions that differ only in the
decision of the pass read, Real-number model document), `signoff sim signoff/adc8.toml model`
on commit 0ceaacf gave every pair within 0.073% of 1.000 over the four converter corners:

| corner | A, pass 2 | A, pass 4 | B, pass 3 | B, pass 5 | ratio_error_pct |
|---|---|---|---|---|---|
| tt | 0.99971 | 0.99963 | 0.99944 | 0.99945 | 0.056 |
| ss_hot | 0.99947 | 0.99941 | 0.99927 | 0.99928 | 0.073 |
| ss_cold | 0.99965 | 0.99958 | 0.99938 | 0.99945 | 0.062 |
| ff_cold | 0.99962 | 0.99968 | 0.99938 | 0.99948 | 0.062 |
