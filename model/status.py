"""tx_core status bits (doc/registers.md)"""

MISSION, ALIGNED, DUTY_OK = 0x01, 0x02, 0x04
ALIGN_LATE, DUTY_LATE, PINNED, DEAD_OUTPUT, BYTES_LOST = 0x10, 0x20, 0x40, 0x80, 0x100

# a lost sampler byte biases the duty counts, so it fails the run too
FAILED = ALIGN_LATE | DUTY_LATE | PINNED | DEAD_OUTPUT | BYTES_LOST
