# Sub-converter clock of a 1 GS/s two-way interleaved converter
fref 500e6
taps 8
bits 3
# Cells, each sized after those before it
cells {stage line pfd pump loopcap}
