# Local interconnect short of the tap contacts

DRC rule li.5 (li enclosure of licon by 0.08 um on two adjacent edges) failed at the ends of
the substrate and well tap strips under the rails, where the li strip stopped 0.05 um past
the contacts and covered them by only 0.015 um across.

The li strip over each tap is now 0.4 um wide and runs 0.1 um past the contact row.
