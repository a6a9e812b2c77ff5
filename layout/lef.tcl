gds read cusp_receiver.gds
load cusp_receiver
select top cell
foreach net {VDDA VCCD} {
    port $net use power
}
port VSS use ground
lef write cusp_receiver.lef -hide
quit -noprompt
