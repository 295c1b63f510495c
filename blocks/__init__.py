"""ipamdqslice blocks: the block simulations of one corner that feed the model and the training logic (command
benches `blocks` and `lane`, blocks/run.py), each deck including $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
