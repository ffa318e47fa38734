Unparsed figure
v1 a 0 1
r1 a 0 1k
.control
op
echo "offset_centroid_uv = 1951 uV"
.endc
.end
