# Test case

## Block diagram

```
in --> core --> other --> out
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| in | input | 1.0 V | input of the test case |

## Results
