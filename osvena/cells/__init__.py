from .bias import draw as bias
from .buf import draw as buf
from .div2 import draw as div2
from .fill import draw as fill
from .latch import draw as latch
