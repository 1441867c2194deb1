#!/bin/bash
env | grep SIGNOFF
echo ---HEADER; cat $SIGNOFF_HEADER | head -40
echo ---NETLIST; cat $SIGNOFF_NETLIST | head -40
echo "x = 1"
