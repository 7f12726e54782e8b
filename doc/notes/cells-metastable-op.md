# Array cells metastable in the operating point

The first standby run at ff_hot drew 0.56 mA from the array supply and crawled through its transient: the operating point had left most of the sixteen 6T cells at VDD/2, with both inverters conducting. Every bench now gives each cell its stored value with .ic (even rows hold 1), so the operating point starts from a real pattern and the standby figure starts from a settled power-down state.
