#!/bin/sh
# noise figure and contributor shares of a noise testbench run: run folder, the deck's name, then
# any groups of the bench's own (--group NAME=PATTERN)
set -e
dir=$1
deck=$2
shift 2
python3 measure/noise_figure.py "$dir/noise_band.dat" --shares "$dir/noise_parts.txt" \
  --feed "$dir/noise_feed.dat" --feed-group rfeed \
  --netlist "$dir/$deck" --netlist "$dir/cells.spice" --core xdut.xcore=lna_core \
  --device 'm1=nfet_01v8:gate,src' --device 'm2=nfet_01v8:x,tank' --device 'rfeed=res_xhigh_po:gate' \
  --device 'damp=res_generic_po:src' --device 'load=res_generic_po:out' --device 'load=res_high_po:tank' --source 'xport\.rport' --group 'lg=xlg\.' \
  --group 'ls=xdut\.xls\.' --group 'load=xdut\.xld\.|xmix\.' --group 'bias=xdut\.xcore\.' "$@"
