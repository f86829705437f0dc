# A project

Results, by hand, with no markers.

<!-- end of results -->
