# Cell and sense margins

The cell margins and the sense amplifier's offset are held in CI by rows of 30 fixed-seed mismatch samples at each of the five locked corners. A 30-sample estimate of mean - 3 sigma is itself uncertain by about 0.4 sigma, so `make margins` repeats each of these benches with 300 samples at its two worst corners, outside CI. Every figure below is from the schematic of lds_bitcell and lds_sense with the kit's mismatch models.

| Bench | Figure | Conditions | Row | Limit |
|---|---|---|---|---|
| snm | assisted read SNM (snm_mv) | Va 0.8 V, Vmax 1.08 V | read_snm | mean - 3 sigma at least 120 mV |
| snm | read SNM at Va = Vmax (snm_mv) | Va = Vmax = 1.08 V | read_snm_top_1v08 | mean - 3 sigma at least 30 mV |
| snm | read SNM at Va = Vmax (snm_mv) | Va = Vmax = 1.32 V | read_snm_top_1v32 | mean - 3 sigma at least 30 mV |
| wm | assisted write margin (wm_mv) | Va 0.8 V, Vmax 1.08 V | write_margin | mean - 3 sigma at least 100 mV |
| offset | latch offset (offset_mv) | Va 0.8 V, Vmax 1.08 V | sense_offset | sigma at most 130 mV |

## Running the margins

Set JOBS to the number of cores that you can spare:

```
make margins JOBS=3
```

The target calls `signoff sim` on signoff/lipdualsupplysram.toml for each bench with `--samples 300`, so every row of that bench runs at its own conditions. The samples take signoff's fixed seeds 1 to 300, and the first 30 are the samples of CI. After each bench, scripts/samples.tcl reads every sample's printed figure from the run folders under build/margins and prints the table below. Sigma is the sample standard deviation. The script stops with an error if a run printed its figure not exactly once, or not as a number, or if a corner holds another count of samples than 300.

Note that a seed draws the same mismatch at every corner and condition, so the lowest sample is usually the same cell everywhere (sample 191 for the read SNM).

## Choice of corners

The corners were ranked from 30-sample runs at all five corners (`signoff sim signoff/lipdualsupplysram.toml BENCH --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30 -j 3 --out build/rank/BENCH`, for snm, wm and offset). The two lowest mean - 3 sigma set the corners of the cell margins, and the two largest sigma those of the offset.

| Bench | Conditions | tt | ss_cold | ff_hot | sf_cold | fs_hot | Corners taken |
|---|---|---|---|---|---|---|---|
| snm | Va 0.8 V, Vmax 1.08 V | 259.3 | 323.7 | 172.2 | 315.6 | 185.9 | ff_hot, fs_hot |
| snm | Va = Vmax = 1.08 V | 132.2 | 191.3 | 50.5 | 183.7 | 64.5 | ff_hot, fs_hot |
| snm | Va = Vmax = 1.32 V | 129.6 | 201.7 | 31.6 | 188.4 | 51.8 | ff_hot, fs_hot |
| wm | Va 0.8 V, Vmax 1.08 V | 470.8 | 386.1 | 564.2 | 389.1 | 563.4 | ss_cold, sf_cold |
| offset (sigma) | Va 0.8 V, Vmax 1.08 V | 5.90 | 6.04 | 5.91 | 5.98 | 5.75 | ss_cold, sf_cold |

The cell figures are mean - 3 sigma in mV and the offset figures are sigma in mV. The read SNM is lowest at the two corners at 105 C and the write margin at the two at -40 C, and the offset's sigma differs by under 5% between corners.

## Results

All figures are in mV, from one run of `make margins JOBS=3` on the schematic.

| Bench | Conditions | Corner | Mean | Sigma | Mean - 3 sigma | Lowest (sample) | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| snm | Va 0.8 V, Vmax 1.08 V | ff_hot | 215.6 | 13.05 | 176.4 | 175.0 (191) | at least 120 | met |
| snm | Va 0.8 V, Vmax 1.08 V | fs_hot | 228.5 | 12.87 | 189.8 | 188.3 (191) | at least 120 | met |
| snm | Va = Vmax = 1.08 V | ff_hot | 93.9 | 13.32 | 54.0 | 51.5 (191) | at least 30 | met |
| snm | Va = Vmax = 1.08 V | fs_hot | 106.7 | 13.08 | 67.5 | 65.1 (191) | at least 30 | met |
| snm | Va = Vmax = 1.32 V | ff_hot | 77.5 | 14.15 | 35.0 | 32.2 (191) | at least 30 | met |
| snm | Va = Vmax = 1.32 V | fs_hot | 96.7 | 13.91 | 54.9 | 51.9 (191) | at least 30 | met |
| wm | Va 0.8 V, Vmax 1.08 V | ss_cold | 449.1 | 19.31 | 391.1 | 401.8 (217) | at least 100 | met |
| wm | Va 0.8 V, Vmax 1.08 V | sf_cold | 452.4 | 19.36 | 394.3 | 404.0 (217) | at least 100 | met |
| offset | Va 0.8 V, Vmax 1.08 V | ss_cold | 0.4 | 7.26 | -21.3 | -21.5 (226) | sigma at most 130 | met |
| offset | Va 0.8 V, Vmax 1.08 V | sf_cold | -0.0 | 7.15 | -21.5 | -22.1 (226) | sigma at most 130 | met |

The highest offsets were 19.8 mV (ss_cold) and 20.1 mV (sf_cold), both in sample 237. With 300 samples the offset's sigma is about 20% above the 30-sample figure (7.26 mV against 6.04 mV at ss_cold), which moves the sense margin goal at ss_cold from 729 mV to 721 mV with the split of 765 mV from the CI run of commit 912d92b. Every cell figure of mean - 3 sigma is 3 to 5 mV above its 30-sample value. The read SNM at Va = Vmax = 1.32 V, ff_hot, is the thinnest of the margins: 5.0 mV above its limit, with a lowest sample 2.2 mV above it.

## Run time

`make margins JOBS=3` took 1944 s of wall time and 5647 s of CPU time (5561 s user, 86 s system) for 3,000 runs, on a machine shared with other simulations. Each offset run is a search of twelve transient trials and costs about 8 s, so the 600 offset runs take most of that time. A read SNM or write margin run costs under 0.5 s.
