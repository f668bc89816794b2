"""tx_core status bits (doc/registers.md)"""

MISSION, ALIGNED, DUTY_OK = 0x01, 0x02, 0x04
ALIGN_LATE, DUTY_LATE, PINNED, BYTES_LOST = 0x10, 0x20, 0x40, 0x80

# a lost sampler byte biases the duty counts, so it fails the run too
FAILED = ALIGN_LATE | DUTY_LATE | PINNED | BYTES_LOST
