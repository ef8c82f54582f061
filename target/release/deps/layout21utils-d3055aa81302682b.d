/work/wt-mon/target/release/deps/layout21utils-d3055aa81302682b.d: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ptr.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ser.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/error.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/dep_order.rs

/work/wt-mon/target/release/deps/liblayout21utils-d3055aa81302682b.rlib: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ptr.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ser.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/error.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/dep_order.rs

/work/wt-mon/target/release/deps/liblayout21utils-d3055aa81302682b.rmeta: /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/lib.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ptr.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ser.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/error.rs /root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/dep_order.rs

/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/lib.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ptr.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/ser.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/error.rs:
/root/.cargo/registry/src/index.crates.io-1949cf8c6b5b557f/layout21utils-0.2.0/src/dep_order.rs:
