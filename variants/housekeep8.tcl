# itslope variant housekeep8 -- written by: itslope new housekeep8 -arch single -bits 8 -mirror lvcascode
# Every option is written, defaults included, so the description is complete.
# Options: -arch -bits -mirror -cint -rint -fclk -vdd -vddtol -vinmin -vinmax -tmin -tmax
name housekeep8
arch single
bits 8
mirror lvcascode
cint 2p
fclk 10meg
vdd 1.8
vddtol 0.1
vinmin 0.3
vinmax 1.3
tmin -40
tmax 125
