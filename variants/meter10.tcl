# itslope variant meter10 -- written by: itslope new meter10 -arch dual -bits 10 -cint 4p -rint 200k -mirror cascode
# Every option is written, defaults included, so the description is complete.
# Options: -arch -bits -mirror -cint -rint -fclk -vdd -vddtol -vinmin -vinmax -tmin -tmax
name meter10
arch dual
bits 10
mirror cascode
cint 4p
rint 200k
fclk 10meg
vdd 1.8
vddtol 0.1
vinmin 0.3
vinmax 1.3
tmin -40
tmax 125
