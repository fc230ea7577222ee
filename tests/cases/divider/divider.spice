* otrex_divider: a toy block of the block-folder test (tests/test_block_folder.py) - two equal rppd in series
* between in and vss, the tap at mid. Kit devices only. Not part of the front end: the test copies this folder into
* blocks/ of a scratch copy of the repository to show that a folder is a block for every flow target.
.subckt otrex_divider in mid vss
XR1 in mid vss rppd w=1e-06 l=1e-05 b=0 m=1
XR2 mid vss vss rppd w=1e-06 l=1e-05 b=0 m=1
.ends otrex_divider
