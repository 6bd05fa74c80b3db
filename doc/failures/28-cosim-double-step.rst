Double steps through the input bridge
=====================================

The input bridge reports x between 0.4 and 0.6 of VDD, and Icarus takes 0 to x and x to 1 as two rising edges, so each READY pulse stepped the logic twice.

The co-simulation view holds each input's last known level through the unknown band, as a receiver with hysteresis would.
